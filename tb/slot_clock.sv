`timescale 1ps / 1fs

// 120 MHz, 50%; the first rise at FIRST_PS
module slot_clock #(parameter real FIRST_PS = 0.0) (output logic clk);

    localparam real SLOT_PS = 1.0e12 / 120.0e6;

    initial begin
        clk = 1'b0;
        #(FIRST_PS);
        forever begin
            clk = 1'b1;
            #(SLOT_PS / 2.0);
            clk = 1'b0;
            #(SLOT_PS / 2.0);
        end
    end

endmodule
