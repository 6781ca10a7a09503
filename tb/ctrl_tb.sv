`timescale 1ps / 1fs

// the controller on the real-number model, every slot against a reference of the words taken
module ctrl_tb;

    localparam real SLOT_PS = 1.0e12 / 120.0e6;
    // 32 samples a carrier period, enough to read each pulse's sign
    localparam real STEP_PS = 4.0;
    localparam integer SEED = 20261224;
    localparam integer WORDS = 75;
    localparam integer RESETS = 3;
    localparam integer MAX_SLOTS = 2500;
    // a held load waits at most one word's run
    localparam integer STALL_SLOTS = 64;
    localparam integer REPORTED = 20;
    // taken at a fall, shifted out with pol at the next, fire at the one after, gate at the rise that follows
    localparam integer FIRST_PULSE_SLOTS = 3;

    // drive, sample and reset points within a slot, from clk's rise
    localparam real DRIVE_PS = 1000.0;
    localparam real SAMPLE_PS = SLOT_PS / 2.0 - 500.0;
    // after the fall, and after the slot's pulse has died away
    localparam real RESET_PS = 5000.0;

    real  vdd = 1.2;
    real  vss = 0.0;
    real  ibias = 50.0e-6;
    real  vtune = 0.6;
    real  outp, outn;
    logic [1:0]  band = 2'd2;
    logic [3:0]  trim = 4'd7;
    logic clk;
    logic rst_n;
    logic load = 1'b0;
    logic [15:0] data = 16'd0;
    logic ready;

    tyrgate_model #(.STEP_S(STEP_PS * 1.0e-12)) dut (
        .vdd(vdd), .vss(vss), .ibias(ibias), .vtune(vtune), .band(band), .trim(trim),
        .clk(clk), .rst_n(rst_n), .load(load), .data(data), .ready(ready), .outp(outp), .outn(outn)
    );

    slot_clock #(.FIRST_PS(SLOT_PS / 4.0)) clock (.clk(clk));

    // pulse measures of the current slot
    logic gate_rose = 1'b0;
    logic gate_high = 1'b0;
    real  peak = 0.0;
    real  in_phase = 0.0;
    real  quadrature = 0.0;

    // half a step after the model's own update
    initial begin
        #(STEP_PS / 2.0);
        forever begin
            if (dut.gate >= (vdd - vss) / 2.0) begin
                if (!gate_high) gate_rose = 1'b1;
                gate_high = 1'b1;
                in_phase = in_phase + dut.out * $sin(dut.phase);
                quadrature = quadrature + dut.out * $cos(dut.phase);
            end else begin
                gate_high = 1'b0;
            end
            if (dut.out > peak) peak = dut.out;
            if (-dut.out > peak) peak = -dut.out;
            #(STEP_PS);
        end
    end

    // reference: each slot's expected bit, -1 for none
    integer expected [0:MAX_SLOTS-1];
    integer position [0:MAX_SLOTS-1];
    integer last_scheduled = -100;
    integer hold_until = -100;

    integer slot = -1;
    integer errors = 0;
    integer checked = 0;
    integer pulses = 0;
    integer refused = 0;
    integer intruders = 0;
    integer resets = 0;
    integer seed = SEED;
    real    frequency, level, one_deg, one_sum, zero_sum;
    integer ones = 0;
    integer zeros = 0;

    function automatic real wrap(real degrees);
        wrap = degrees;
        while (wrap > 180.0) wrap = wrap - 360.0;
        while (wrap <= -180.0) wrap = wrap + 360.0;
    endfunction

    function automatic integer chance(integer out_of);
        chance = ($random(seed) & 32'h7fffffff) % out_of;
    endfunction

    task automatic mismatch(input integer at, input string what);
        errors = errors + 1;
        if (errors <= REPORTED) $display("slot %0d: %0s", at, what);
    endtask

    task automatic judge(input integer at);
        real    angle, off;
        logic   present;
        integer bit_due;
        present = gate_rose && peak >= level;
        bit_due = expected[at];
        angle = $atan2(quadrature, in_phase) * 180.0 / 3.14159265358979;
        if (bit_due >= 0) begin
            if (!present) begin
                mismatch(at, $sformatf("pulse of bit %0d expected, none (peak %.1f mV)", bit_due, peak * 1.0e3));
            end else begin
                pulses = pulses + 1;
                checked = checked + 1;
                off = wrap(angle - one_deg - (bit_due ? 0.0 : 180.0));
                if (off >= 90.0 || off <= -90.0)
                    mismatch(at, $sformatf("bit %0d expected, pulse at %.1f deg", bit_due, wrap(angle)));
                if (bit_due) begin
                    ones = ones + 1;
                    one_sum = one_sum + wrap(angle - one_deg);
                end else begin
                    zeros = zeros + 1;
                    zero_sum = zero_sum + wrap(angle - one_deg - 180.0);
                end
            end
        end else if (present || gate_rose || peak >= level) begin
            pulses = pulses + 1;
            mismatch(at, $sformatf("no pulse expected, one found (peak %.1f mV)", peak * 1.0e3));
        end
    endtask

    task automatic take(input integer at, input logic [15:0] word);
        integer start, k;
        start = at + FIRST_PULSE_SLOTS > last_scheduled + 1 ? at + FIRST_PULSE_SLOTS : last_scheduled + 1;
        for (k = 0; k < 16; k = k + 1) begin
            expected[start + k] = word[k];
            position[start + k] = k;
        end
        last_scheduled = start + 15;
        // the word leaves hold for the shifter as its first polarity is issued
        hold_until = start - 2;
    endtask

    task automatic clear(input integer after);
        integer k;
        for (k = after + 1; k < MAX_SLOTS; k = k + 1) begin
            expected[k] = -1;
            position[k] = -1;
        end
        last_scheduled = -100;
        hold_until = -100;
    endtask

    // driver state
    logic        pending = 1'b0;
    logic [15:0] word;
    logic        intruder;
    integer      resume = 0;
    integer      waiting = 0;
    integer      sent = 0;
    integer      release_slot = 2;
    logic        expect_ready;

    initial begin
        integer k;
        for (k = 0; k < MAX_SLOTS; k = k + 1) begin
            expected[k] = -1;
            position[k] = -1;
        end
        rst_n = 1'b0;
        // the model's band and vtune through its ports first
        #(1.0);
        frequency = dut.frequency();
        one_deg = dut.ON_PHASE_DEG + 180.0 - $atan(frequency / dut.DRIVER_POLE_HZ) * 180.0 / 3.14159265358979;
        // half the on-pulse's peak through the driver's pole
        level = 0.5 * dut.DRIVER_GAIN * dut.ON_GAIN * dut.amplitude() / $sqrt(1.0 + (frequency / dut.DRIVER_POLE_HZ) ** 2);
        one_sum = 0.0;
        zero_sum = 0.0;

        forever begin
            @(posedge clk);
            if (slot >= 0) judge(slot);
            slot = slot + 1;
            gate_rose = 1'b0;
            peak = 0.0;
            in_phase = 0.0;
            quadrature = 0.0;

            if (slot >= MAX_SLOTS - 40 || waiting > STALL_SLOTS || (sent >= WORDS && slot > last_scheduled + 4)) begin
                if (slot >= MAX_SLOTS - 40) mismatch(slot, "run out of slots");
                if (waiting > STALL_SLOTS) mismatch(slot, $sformatf("load held %0d slots, never taken", waiting));
                if (resets < RESETS) mismatch(slot, $sformatf("only %0d resets in mid-word", resets));
                $display("ctrl_tb: seed %0d, %0d slots, %0d words sent, %0d pulses, %0d resets in mid-word",
                         SEED, slot, sent, pulses, resets);
                $display("ctrl_tb: %0d loads refused while busy, %0d of them with a word of their own", refused, intruders);
                $display("ctrl_tb: ones %.1f deg and zeros %.1f deg from their expected phase, %.1f deg for a one",
                         ones ? one_sum / ones : 0.0, zeros ? zero_sum / zeros : 0.0, wrap(one_deg));
                $display("errors = %0d", errors);
                $display("checked = %0d", checked);
                $finish;
            end

            #(DRIVE_PS);
            if (slot == release_slot) rst_n = 1'b1;
            intruder = 1'b0;
            if (!rst_n || sent >= WORDS) begin
                load = 1'b0;
            end else if (!ready && chance(6) == 0) begin
                // a load while busy, with a word that must never appear
                intruder = 1'b1;
                load = 1'b1;
                data = $random(seed);
            end else if (slot < resume) begin
                load = 1'b0;
            end else begin
                if (!pending) begin
                    word = $random(seed);
                    pending = 1'b1;
                    waiting = 0;
                end
                waiting = waiting + 1;
                load = 1'b1;
                data = word;
            end
            if (!load) data = $random(seed);

            #(SAMPLE_PS - DRIVE_PS);
            expect_ready = !(slot <= hold_until);
            if (ready !== expect_ready)
                mismatch(slot, $sformatf("ready %b, expected %b", ready, expect_ready));
            if (load && rst_n) begin
                if (expect_ready) take(slot, data);
                else refused = refused + 1;
                if (!expect_ready && intruder) intruders = intruders + 1;
            end
            // the master's handshake, on the controller's own ready
            if (load && ready === 1'b1 && rst_n && !intruder) begin
                pending = 1'b0;
                sent = sent + 1;
                // an idle gap: the next load comes from 6 slots before back to back needs it to 24 slots after
                if (chance(4) == 0) resume = last_scheduled - FIRST_PULSE_SLOTS + 1 + chance(31) - 6;
            end

            // a reset in mid-word, with more of it and perhaps a held word still due
            if (resets < RESETS && rst_n && sent >= (resets + 1) * WORDS / (RESETS + 1)
                && position[slot] >= 3 && position[slot] <= 11) begin
                #(RESET_PS - SAMPLE_PS);
                rst_n = 1'b0;
                resets = resets + 1;
                clear(slot);
                pending = 1'b0;
                resume = 0;
                release_slot = slot + 1 + chance(4);
            end
        end
    end

endmodule
