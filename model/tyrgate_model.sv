`timescale 1ps / 1fs

module tyrgate_model #(
    // time step of the analog equations; the defaults below are the model bench's figures at tt
    parameter real STEP_S = 1.0e-12,

    // vco: f = F_BANDb / sqrt(1 + TUNE_BANDb t), tank amplitude TANK_BANDb + TANK_TUNEb t, with
    // t = tanh((vtune - vdd/2 - VAR_CENTRE_V) / VAR_WIDTH_V) the varactor's transition, its gate at vdd/2;
    // the fits hold from VTUNE_LO_V to VTUNE_HI_V at VDD_FIT_V
    parameter real F_BAND0_HZ = 7.8858e9,
    parameter real F_BAND1_HZ = 7.535e9,
    parameter real F_BAND2_HZ = 7.2076e9,
    parameter real F_BAND3_HZ = 6.9382e9,
    parameter real TUNE_BAND0 = -0.1445,
    parameter real TUNE_BAND1 = -0.1293,
    parameter real TUNE_BAND2 = -0.1187,
    parameter real TUNE_BAND3 = -0.1095,
    parameter real VAR_CENTRE_V = -0.38,
    parameter real VAR_WIDTH_V = 0.1795,
    parameter real TANK_BAND0_V = 0.2786,
    parameter real TANK_BAND1_V = 0.3246,
    parameter real TANK_BAND2_V = 0.3421,
    parameter real TANK_BAND3_V = 0.3763,
    parameter real TANK_TUNE0_V = 0.06544,
    parameter real TANK_TUNE1_V = 0.05652,
    parameter real TANK_TUNE2_V = 0.05226,
    parameter real TANK_TUNE3_V = 0.04948,
    parameter real VDD_FIT_V = 1.2,
    parameter real VTUNE_LO_V = 0.1,
    parameter real VTUNE_HI_V = 1.1,

    // pulse_gen: clk's rise to the gate's 10% rise, gate width (10% rise to 50% fall) at TRIM_REF,
    // width per trim code, gate edge (0 to 100%), the chain's fall to pend, pend to q
    parameter real GATE_DELAY_S = 249.9e-12,
    parameter real GATE_WIDTH_S = 1.048e-9,
    parameter integer TRIM_REF = 7,
    parameter real TRIM_STEP_S = 46.54e-12,
    parameter real GATE_EDGE_S = 72.24e-12,
    parameter real PEND_FROM_FALL_S = -16.9e-12,
    parameter real Q_DELAY_S = 340.7e-12,

    // switch conduction envelope: half points after the gate's 10% rise and 50% fall, edge (0 to 100%)
    parameter real ENV_ON_DELAY_S = 30.63e-12,
    parameter real ENV_OFF_DELAY_S = -33.51e-12,
    parameter real ENV_EDGE_S = 61.25e-12,

    // quad: a - b over the tank, on and off
    parameter real ON_GAIN = 0.2357,
    parameter real ON_PHASE_DEG = 143.7,
    parameter real OFF_GAIN = 1.035e-09,
    parameter real OFF_PHASE_DEG = -86.58,

    // turn-off: SAMPLE_DELAY_S after the gate's 50% fall the driver's input is left holding 1 - INJECTION of
    // the quad's on output (the switches' channel charge takes the rest), decaying with the restore at a and b
    parameter real SAMPLE_DELAY_S = -22e-12,
    parameter real INJECTION = 0.3067,
    parameter real RESTORE_TAU_S = 107.6e-12,

    // driver: inverting gain and its one-pole band limit; its gain to the held baseband, over the carrier's
    parameter real BASEBAND_GAIN = 0.7087,
    parameter real DRIVER_GAIN = 0.6209,
    parameter real DRIVER_POLE_HZ = 5.9346e9,

    // output coupling: out = d + OUT_RATIO LP(d), LP one pole at OUT_TAU_S, from the driver's output
    // resistance R and the 10 pF into 50 ohm a side: OUT_RATIO = R / 50, OUT_TAU_S = 10 pF (R + 50)
    parameter real OUT_RATIO = 0.9766,
    parameter real OUT_TAU_S = 988.3e-12,

    // output residue that does not follow the commutator, over the tank
    parameter real DIRECT_GAIN = 2.147e-09,
    parameter real DIRECT_PHASE_DEG = -139.5,

    // clock feedthrough: from each clk fall and rise a triangle 2 FEED_EDGE_S wide, peak FEED_FALL_V and FEED_RISE_V
    parameter real FEED_FALL_V = 8.092e-07,
    parameter real FEED_RISE_V = 4.457e-07,
    parameter real FEED_EDGE_S = 25e-12
) (
    input  real         vdd,
    input  real         vss,
    input  real         ibias,
    input  real         vtune,
    input  logic [1:0]  band,
    input  logic [3:0]  trim,
    input  logic        clk,
    input  logic        rst_n,
    input  logic        load,
    input  logic [15:0] data,
    output logic        ready,
    output real         outp,
    output real         outn
);

    localparam real PI = 3.14159265358979;
    localparam real DEG = PI / 180.0;
    localparam real STEP_PS = STEP_S * 1.0e12;
    localparam real TAU_POLE = 1.0 / (2.0 * PI * DRIVER_POLE_HZ);
    localparam real POLE_DECAY = $exp(-STEP_S / TAU_POLE);
    localparam real RESTORE_DECAY = $exp(-STEP_S / RESTORE_TAU_S);
    localparam real OUT_DECAY = $exp(-STEP_S / OUT_TAU_S);
    localparam real VDD_TOLERANCE = 0.01;

    logic pol, fire;

    ctrl controller (
        .clk   (clk),
        .rst_n (rst_n),
        .load  (load),
        .data  (data),
        .ready (ready),
        .pol   (pol),
        .fire  (fire)
    );

    // observed by the benches
    real  phase = 0.0;
    real  tank = 0.0;
    real  gate = 0.0;
    real  envelope = 0.0;
    real  ab = 0.0;
    real  out = 0.0;
    logic q = 1'b0;
    logic pend = 1'b0;

    real  rise_time = -1.0;
    real  fall_time = -1.0;
    real  m = 0.0;
    real  hold = 0.0;
    real  driven = 0.0;
    real  input_last = 0.0;
    real  coupled = 0.0;
    real  clock_fell = -1.0;
    real  clock_rose = -1.0;
    logic fire_latched = 1'b0;
    logic vtune_outside = 1'b0;
    logic vdd_outside = 1'b0;

    function automatic real tuned();
        tuned = $tanh((vtune - (vdd - vss) / 2.0 - VAR_CENTRE_V) / VAR_WIDTH_V);
    endfunction

    function automatic real frequency();
        case (band)
            2'd0: frequency = F_BAND0_HZ / $sqrt(1.0 + TUNE_BAND0 * tuned());
            2'd1: frequency = F_BAND1_HZ / $sqrt(1.0 + TUNE_BAND1 * tuned());
            2'd2: frequency = F_BAND2_HZ / $sqrt(1.0 + TUNE_BAND2 * tuned());
            default: frequency = F_BAND3_HZ / $sqrt(1.0 + TUNE_BAND3 * tuned());
        endcase
    endfunction

    function automatic real amplitude();
        case (band)
            2'd0: amplitude = TANK_BAND0_V + TANK_TUNE0_V * tuned();
            2'd1: amplitude = TANK_BAND1_V + TANK_TUNE1_V * tuned();
            2'd2: amplitude = TANK_BAND2_V + TANK_TUNE2_V * tuned();
            default: amplitude = TANK_BAND3_V + TANK_TUNE3_V * tuned();
        endcase
    endfunction

    function automatic real triangle(real x);
        triangle = x < -1.0 || x > 1.0 ? 0.0 : 1.0 - (x < 0.0 ? -x : x);
    endfunction

    function automatic real ramp(real x);
        ramp = x < 0.0 ? 0.0 : (x > 1.0 ? 1.0 : x);
    endfunction

    // fire latch, transparent while clk is low
    always @(clk or fire or rst_n)
        if (!rst_n) fire_latched = 1'b0;
        else if (!clk) fire_latched = fire;

    // the chain runs on every clock and sets the width from the trim code; the gate follows it when
    // fire is latched, and pend, where pol_drv takes pol, comes with the chain's fall in every cycle
    always @(posedge clk) begin : chain
        real edge_time, chain_rise, chain_fall;
        edge_time = $realtime * 1.0e-12;
        chain_rise = edge_time + GATE_DELAY_S;
        chain_fall = chain_rise + GATE_WIDTH_S + TRIM_STEP_S * ($itor(trim) - $itor(TRIM_REF));
        if (fire_latched && rst_n) begin
            rise_time = chain_rise;
            fall_time = chain_fall;
        end
        #((chain_fall + PEND_FROM_FALL_S - edge_time) * 1.0e12) pend = 1'b1;
        #(Q_DELAY_S * 1.0e12) q = rst_n ? pol : 1'b0;
    end

    always @(negedge clk) begin
        pend = 1'b0;
        clock_fell = $realtime * 1.0e-12;
    end

    always @(posedge clk) clock_rose = $realtime * 1.0e-12;
    always @(negedge rst_n) q = 1'b0;

    // the parameters hold at the bench's bias alone
    always @(posedge rst_n)
        if (ibias < 45.0e-6 || ibias > 55.0e-6)
            $display("tyrgate_model: warning: ibias %g A is outside 50 uA +-10%%, where the parameters were taken", ibias);

    // vtune and vdd against the fits' reach, once each time they leave it
    task automatic reach();
        logic outside;
        outside = vtune < VTUNE_LO_V || vtune > VTUNE_HI_V;
        if (outside && !vtune_outside)
            $display("tyrgate_model: warning: vtune %g V is outside %g to %g V, where f and the tank were fitted",
                     vtune, VTUNE_LO_V, VTUNE_HI_V);
        vtune_outside = outside;
        outside = (vdd - vss) < VDD_FIT_V * (1.0 - VDD_TOLERANCE) || (vdd - vss) > VDD_FIT_V * (1.0 + VDD_TOLERANCE);
        if (outside && !vdd_outside)
            $display("tyrgate_model: warning: vdd %g V is more than 1%% from %g V, where the parameters were taken",
                     vdd - vss, VDD_FIT_V);
        vdd_outside = outside;
    endtask

    always #(STEP_PS) begin : analog
        real now, sign, rise_share, fall_share, x, slope, tank_v, on;
        now = $realtime * 1.0e-12;
        sign = q ? 1.0 : -1.0;
        reach();

        // vco
        phase = phase + 2.0 * PI * frequency() * STEP_S;
        if (phase > 2.0 * PI) phase = phase - 2.0 * PI;
        tank_v = amplitude();
        tank = tank_v * $sin(phase);

        // gate, linear edges through its 10% and 50% points
        rise_share = rise_time < 0.0 ? 0.0 : ramp((now - rise_time) / GATE_EDGE_S + 0.1);
        fall_share = fall_time < 0.0 ? 1.0 : ramp((fall_time - now) / GATE_EDGE_S + 0.5);
        gate = (vdd - vss) * (rise_share < fall_share ? rise_share : fall_share);
        rise_share = rise_time < 0.0 ? 0.0 : ramp((now - rise_time - ENV_ON_DELAY_S) / ENV_EDGE_S + 0.5);
        fall_share = fall_time < 0.0 ? 1.0 : ramp((fall_time + ENV_OFF_DELAY_S - now) / ENV_EDGE_S + 0.5);
        envelope = rise_share < fall_share ? rise_share : fall_share;

        // quad, and the commutator: m = s (a - b) while the switches conduct; from the pulse's middle to the
        // sample the hold follows (1 - INJECTION) of it, then decays with the restore; q's move swaps a and b
        // under a held m
        on = tank_v * ON_GAIN * $sin(phase + ON_PHASE_DEG * DEG);
        if (fall_time >= 0.0 && now > (rise_time + fall_time) / 2.0 && now < fall_time + SAMPLE_DELAY_S)
            hold = (1.0 - INJECTION) * sign * on;
        else
            hold = hold * RESTORE_DECAY;
        m = envelope * sign * on + (1.0 - envelope) * hold;
        ab = sign * m + (1.0 - envelope) * tank_v * OFF_GAIN * $sin(phase + OFF_PHASE_DEG * DEG);

        // driver: its pole, exact for an input linear across the step
        x = -DRIVER_GAIN * (envelope * sign * on + BASEBAND_GAIN * (1.0 - envelope) * hold
                            + sign * (1.0 - envelope) * tank_v * OFF_GAIN * $sin(phase + OFF_PHASE_DEG * DEG));
        slope = (x - input_last) / STEP_S;
        driven = x - TAU_POLE * slope + (driven - input_last + TAU_POLE * slope) * POLE_DECAY;
        input_last = x;

        // output coupling, the residue that does not follow q, and the clock's feedthrough
        coupled = driven + (coupled - driven) * OUT_DECAY;
        out = driven + OUT_RATIO * coupled + DIRECT_GAIN * tank_v * $sin(phase + DIRECT_PHASE_DEG * DEG);
        if (clock_fell >= 0.0) out = out + FEED_FALL_V * triangle((now - clock_fell) / FEED_EDGE_S - 1.0);
        if (clock_rose >= 0.0) out = out + FEED_RISE_V * triangle((now - clock_rose) / FEED_EDGE_S - 1.0);

        // 50 ohm a side, AC-coupled
        outp = 0.5 * out;
        outn = -0.5 * out;
    end

endmodule
