`timescale 1ns / 1ps

// ctrl from power-up, every register unknown: no output may be x or z once reset has been applied
module ctrl_reset_tb;

    localparam real PERIOD_NS = 1.0e9 / 120.0e6;
    localparam integer REPORTED = 20;

    logic        clk = 1'b0;
    logic        rst_n;
    logic        load = 1'b0;
    logic [15:0] data;
    logic        ready, pol, fire;

    ctrl dut (.clk(clk), .rst_n(rst_n), .load(load), .data(data), .ready(ready), .pol(pol), .fire(fire));

    always #(PERIOD_NS / 2.0) clk = !clk;

    logic   watching = 1'b0;
    integer unknowns = 0;
    integer samples = 0;
    integer fired = 0;
    string  phase = "power-up";

    task automatic look(input string at);
        logic [2:0] outputs;
        integer k;
        if (watching) begin
            outputs = {ready, pol, fire};
            samples = samples + 1;
            if (fire === 1'b1) fired = fired + 1;
            for (k = 0; k < 3; k = k + 1)
                if (outputs[k] === 1'bx || outputs[k] === 1'bz) begin
                    unknowns = unknowns + 1;
                    if (unknowns <= REPORTED)
                        $display("%.2f ns, %0s, %0s: ready %b pol %b fire %b", $realtime, phase, at, ready, pol, fire);
                end
        end
    endtask

    // at each edge, just after it, and at the quarter points between
    always @(posedge clk) begin
        look("rise");
        #(0.01) look("after rise");
        #(PERIOD_NS / 4.0 - 0.01) look("high");
    end
    always @(negedge clk) begin
        look("fall");
        #(0.01) look("after fall");
        #(PERIOD_NS / 4.0 - 0.01) look("low");
    end

    task automatic cycles(input integer count);
        repeat (count) @(posedge clk);
    endtask

    task automatic send(input logic [15:0] word);
        @(posedge clk);
        #(1.0);
        while (ready !== 1'b1) @(posedge clk) #(1.0);
        load = 1'b1;
        data = word;
        @(posedge clk);
        #(1.0);
        load = 1'b0;
        data = 16'bx;
    endtask

    initial begin
        // unknown reset and data while the clock runs, then reset in the middle of a high phase
        rst_n = 1'bx;
        data = 16'bx;
        cycles(4);
        #(1.0);
        rst_n = 1'b0;
        #(0.01);
        watching = 1'b1;
        phase = "in reset";
        cycles(5);
        #(2.0);
        rst_n = 1'b1;

        phase = "idle";
        cycles(200);

        phase = "one word";
        send(16'hA5C3);
        cycles(24);
        phase = "after the word";
        cycles(100);

        // two words back to back, reset between clock edges in the first one
        phase = "two words";
        send(16'h0FF1);
        send(16'hF00F);
        cycles(8);
        #(3.0);
        rst_n = 1'b0;
        phase = "mid-word reset";
        cycles(3);
        #(5.0);
        rst_n = 1'b1;
        phase = "after the mid-word reset";
        cycles(100);

        phase = "word after the reset";
        send(16'h8001);
        cycles(24);
        phase = "idle at the end";
        cycles(100);

        $display("ctrl_reset_tb: %0d samples of ready, pol and fire, %0d of them firing", samples, fired);
        // the words must have run, or the states after them were never reached
        if (fired == 0) $fatal(1, "ctrl_reset_tb: no word fired");
        $display("unknowns = %0d", unknowns);
        $finish;
    end

endmodule
