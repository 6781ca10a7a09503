`timescale 1ps / 1fs

module tyrgate_model #(
    // time step of the analog equations; the defaults below are the model bench's figures at tt
    // in the clean-clone CI run of 7b10a1f
    parameter real STEP_S = 1.0e-12,

    // vco: frequency by band code at vtune = VTUNE_REF_V, tuning slope, differential tank amplitude
    parameter real F_BAND0_HZ = 8.495e9,
    parameter real F_BAND1_HZ = 8.059e9,
    parameter real F_BAND2_HZ = 7.667e9,
    parameter real F_BAND3_HZ = 7.347e9,
    parameter real KVCO_HZ_PER_V = 0.0,
    parameter real VTUNE_REF_V = 0.6,
    parameter real TANK_V = 0.400,

    // pulse_gen: clk's rise to the gate's 10% rise, gate width (10% rise to 50% fall) at TRIM_REF,
    // width per trim code, gate edge (0 to 100%), the chain's fall to pend, pend to q
    parameter real GATE_DELAY_S = 0.250e-9,
    parameter real GATE_WIDTH_S = 1.048e-9,
    parameter integer TRIM_REF = 7,
    parameter real TRIM_STEP_S = 46.8e-12,
    parameter real GATE_EDGE_S = 72.3e-12,
    parameter real PEND_FROM_FALL_S = -17.0e-12,
    parameter real Q_DELAY_S = 0.341e-9,

    // switch conduction envelope: half points after the gate's 10% rise and 50% fall, edge (0 to 100%)
    parameter real ENV_ON_DELAY_S = 22.1e-12,
    parameter real ENV_OFF_DELAY_S = -20.7e-12,
    parameter real ENV_EDGE_S = 44.1e-12,

    // quad: a - b over the tank, on and off
    parameter real ON_GAIN = 0.2325,
    parameter real ON_PHASE_DEG = 143.3,
    parameter real OFF_GAIN = 5.5e-7,
    parameter real OFF_PHASE_DEG = -132.0,

    // sample held at turn-off, at the driver's input, over the tank: out = s H sin(phase at the fall) exp(-t / tau)
    parameter real HOLD_GAIN = 0.0104,
    parameter real HOLD_PHASE_DEG = -112.0,
    parameter real HOLD_TAU_S = 0.86e-9,

    // driver: inverting gain and its one-pole band limit
    parameter real DRIVER_GAIN = 0.635,
    parameter real DRIVER_POLE_HZ = 5.72e9,

    // output residue that does not follow the commutator, over the tank
    parameter real DIRECT_GAIN = 7.1e-8,
    parameter real DIRECT_PHASE_DEG = -15.3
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
    localparam real HOLD_DECAY = $exp(-STEP_S / HOLD_TAU_S);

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
    real  hold = 0.0;
    real  driven = 0.0;
    real  input_last = 0.0;
    logic fire_latched = 1'b0;
    logic held = 1'b1;

    function automatic real frequency();
        case (band)
            2'd0: frequency = F_BAND0_HZ;
            2'd1: frequency = F_BAND1_HZ;
            2'd2: frequency = F_BAND2_HZ;
            default: frequency = F_BAND3_HZ;
        endcase
        frequency = frequency + KVCO_HZ_PER_V * (vtune - VTUNE_REF_V);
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
            held = 1'b0;
        end
        #((chain_fall + PEND_FROM_FALL_S - edge_time) * 1.0e12) pend = 1'b1;
        #(Q_DELAY_S * 1.0e12) q = rst_n ? pol : 1'b0;
    end

    always @(negedge clk) pend = 1'b0;
    always @(negedge rst_n) q = 1'b0;

    // the parameters hold at the bench's bias alone
    always @(posedge rst_n)
        if (ibias < 45.0e-6 || ibias > 55.0e-6)
            $display("tyrgate_model: ibias %g A is outside 50 uA +-10%%, where the parameters were taken", ibias);

    always #(STEP_PS) begin : analog
        real now, sign, rise_share, fall_share, x, slope;
        now = $realtime * 1.0e-12;
        sign = q ? 1.0 : -1.0;

        // vco
        phase = phase + 2.0 * PI * frequency() * STEP_S;
        if (phase > 2.0 * PI) phase = phase - 2.0 * PI;
        tank = TANK_V * $sin(phase);

        // gate, linear edges through its 10% and 50% points
        rise_share = rise_time < 0.0 ? 0.0 : ramp((now - rise_time) / GATE_EDGE_S + 0.1);
        fall_share = fall_time < 0.0 ? 1.0 : ramp((fall_time - now) / GATE_EDGE_S + 0.5);
        gate = (vdd - vss) * (rise_share < fall_share ? rise_share : fall_share);
        rise_share = rise_time < 0.0 ? 0.0 : ramp((now - rise_time - ENV_ON_DELAY_S) / ENV_EDGE_S + 0.5);
        fall_share = fall_time < 0.0 ? 1.0 : ramp((fall_time + ENV_OFF_DELAY_S - now) / ENV_EDGE_S + 0.5);
        envelope = rise_share < fall_share ? rise_share : fall_share;

        // quad
        ab = TANK_V * (envelope * ON_GAIN * $sin(phase + ON_PHASE_DEG * DEG)
                       + (1.0 - envelope) * OFF_GAIN * $sin(phase + OFF_PHASE_DEG * DEG));

        // sample held at turn-off, signed by the commutator then
        if (!held && fall_time >= 0.0 && now >= fall_time) begin
            hold = sign * HOLD_GAIN * TANK_V * $sin(phase + HOLD_PHASE_DEG * DEG);
            held = 1'b1;
        end else begin
            hold = hold * HOLD_DECAY;
        end

        // commutator, then the driver's pole, exact for an input linear across the step
        x = -DRIVER_GAIN * sign * ab + hold;
        slope = (x - input_last) / STEP_S;
        driven = x - TAU_POLE * slope + (driven - input_last + TAU_POLE * slope) * POLE_DECAY;
        input_last = x;
        out = driven + DIRECT_GAIN * TANK_V * $sin(phase + DIRECT_PHASE_DEG * DEG);

        // 50 ohm a side, AC-coupled
        outp = 0.5 * out;
        outn = -0.5 * out;
    end

endmodule
