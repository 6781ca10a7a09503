`timescale 1ps / 1fs

// the 16-pulse record of the tx bench, on the model; benches/model.py writes record.svh
module model_record_tb;

    `include "record.svh"

    real  vdd = VDD_V;
    real  vss = 0.0;
    real  ibias = 50.0e-6;
    real  vtune = VDD_V / 2.0;
    real  outp, outn;
    logic clk;
    logic rst_n;
    logic load = 1'b0;
    logic ready;
    integer file;

    tyrgate_model #(`MODEL_PARAMETERS) dut (
        .vdd(vdd), .vss(vss), .ibias(ibias), .vtune(vtune), .band(BAND), .trim(TRIM),
        .clk(clk), .rst_n(rst_n), .load(load), .data(WORD), .ready(ready), .outp(outp), .outn(outn)
    );

    // clk's 50% points, as the tx bench's 50 ps edges put them
    slot_clock #(.FIRST_PS(CLOCK_DELAY_S * 1.0e12 + 25.0)) clock (.clk(clk));

    // from x, so the controller's asynchronous reset sees a falling edge
    initial begin
        rst_n = 1'b0;
        #(RESET_S * 1.0e12) rst_n = 1'b1;
    end

    initial begin
        #(LOAD_RISE_S * 1.0e12) load = 1'b1;
        #((LOAD_FALL_S - LOAD_RISE_S) * 1.0e12) load = 1'b0;
    end

    initial begin
        file = $fopen("model_record.txt", "w");
        $fdisplay(file, "time tank out gate q ab");
        #(START_S * 1.0e12);
        forever begin
            $fdisplay(file, "%.6e %.6e %.6e %.6e %.3f %.6e", $realtime * 1.0e-12, dut.tank, dut.out, dut.gate,
                      dut.q ? VDD_V : 0.0, dut.ab);
            #(SAMPLE_S * 1.0e12);
        end
    end

    initial begin
        #(STOP_S * 1.0e12);
        $fclose(file);
        $finish;
    end

endmodule
