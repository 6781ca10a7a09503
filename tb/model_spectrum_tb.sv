`timescale 1ps / 1fs

// a long record of seeded random words, back to back, on the model; benches/spectrum.py writes spectrum.svh
module model_spectrum_tb;

    `include "spectrum.svh"

    real  vdd = VDD_V;
    real  vss = 0.0;
    real  ibias = 50.0e-6;
    real  vtune = VDD_V / 2.0;
    real  outp, outn;
    logic clk;
    logic rst_n;
    logic load = 1'b0;
    logic [15:0] data = 16'd0;
    logic ready;
    integer file, words = 0, seed = SEED;

    tyrgate_model #(`MODEL_PARAMETERS) dut (
        .vdd(vdd), .vss(vss), .ibias(ibias), .vtune(vtune), .band(BAND), .trim(TRIM),
        .clk(clk), .rst_n(rst_n), .load(load), .data(data), .ready(ready), .outp(outp), .outn(outn)
    );

    slot_clock #(.FIRST_PS(CLOCK_DELAY_S * 1.0e12 + 25.0)) clock (.clk(clk));

    initial begin
        rst_n = 1'b0;
        #(RESET_S * 1.0e12) rst_n = 1'b1;
    end

    // a new word on each rising edge that finds the hold register free; the controller takes it at the fall
    always @(posedge clk) begin
        if (rst_n && ready && words < WORDS) begin
            data <= $random(seed);
            load <= 1'b1;
            words <= words + 1;
        end else begin
            load <= 1'b0;
        end
    end

    initial begin
        file = $fopen("model_spectrum.txt", "w");
        $fdisplay(file, "time out");
        #(START_S * 1.0e12);
        while ($realtime < STOP_S * 1.0e12) begin
            $fdisplay(file, "%.8e %.6e", $realtime * 1.0e-12, dut.out);
            #(SAMPLE_S * 1.0e12);
        end
        $fclose(file);
        $finish;
    end

endmodule
