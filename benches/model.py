"""model: the real-number model's parameters from short block runs at the corner, its 16-pulse record
measured like the transistors', and the transistor record of the same corner."""

import cmath
import math
import pathlib
import subprocess
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import measure  # noqa: E402
import tx  # noqa: E402
from runner import ROOT, RUN, VDD  # noqa: E402

# both signs, flips and runs; each pulse's code, for the width line
CODES = tx.TRIM_CODES + [10, 5]
POLS = [1, 1, 0, 0, 1, 0]
CENTRAL_NS = 0.5
# the held sample is fitted where it alone is left: after the carrier's own tail, across the window's start
HOLD_FIT_NS = (0.6, 1.8)
HOLD_TAUS_NS = np.linspace(0.1, 3.0, 291)
SAMPLE_S = 2e-12
ENVELOPE_EDGE_LEAST_S = 10e-12
SOURCES = ["rtl/ctrl.sv", "model/tyrgate_model.sv", "tb/slot_clock.sv"]


def ratio(numerator, denominator):
    return complex(numerator.sum() / denominator.sum())


def period_means(time, value, begin, end):
    """Mean of value over each tank period, on the phasors' grid."""
    means = np.empty(len(begin))
    for j, (start, stop) in enumerate(zip(begin, end)):
        grid = np.linspace(start, stop, measure.POINTS_PER_PERIOD + 1)
        means[j] = np.trapezoid(np.interp(grid, time, value), grid) / (stop - start)
    return means


def tank_phase(time, tank, at):
    """Phase (rad) of tank = A sin(phase) at time at, from the rising zero crossings around it."""
    zeros = measure.crossings(time, tank, 0.0)
    before, after = zeros[zeros <= at], zeros[zeros > at]
    if len(before) == 0 or len(after) == 0:
        raise measure.MeasureError("no tank period around a gate fall")
    return 2 * math.pi * (at - before[-1]) / (after[0] - before[-1])


def fit_hold(time, out, found, begin, end, signs, phases, tank_v):
    """out's period means after each fall as s H sin(phase + theta) exp(-t / tau) plus a constant;
    tau by search, each pulse's H and constant by least squares, then H's dependence on the phase."""
    spans = []
    for k, pulse in enumerate(found):
        stop = found[k + 1]["rise"] if k + 1 < len(found) else pulse["rise"] + tx.SLOT_NS * 1e-9
        inside = (begin >= pulse["fall"] + HOLD_FIT_NS[0] * 1e-9) & (end <= min(stop, pulse["fall"] + HOLD_FIT_NS[1] * 1e-9))
        if np.count_nonzero(inside) < 4:
            raise measure.MeasureError(f"pulse {k + 1}: too few periods to fit the held sample")
        spans.append((begin[inside] + end[inside]) / 2 - pulse["fall"])
        spans[-1] = (spans[-1], period_means(time, out, begin[inside], end[inside]))
    best = None
    for tau in HOLD_TAUS_NS * 1e-9:
        error, heights = 0.0, []
        for after, means in spans:
            basis = np.column_stack([np.exp(-after / tau), np.ones_like(after)])
            solution, residual, _, _ = np.linalg.lstsq(basis, means, rcond=None)
            error += float(np.sum((basis @ solution - means) ** 2))
            heights.append(solution[0])
        if best is None or error < best[0]:
            best = (error, tau, heights)
    _, tau, heights = best
    if tau in (HOLD_TAUS_NS[0] * 1e-9, HOLD_TAUS_NS[-1] * 1e-9):
        raise measure.MeasureError(f"the held sample's decay fit ended at the search's edge, {tau * 1e9:.2f} ns")
    scaled = np.array(heights) / (np.array(signs) * tank_v)
    basis = np.column_stack([np.sin(phases), np.cos(phases)])
    (along, across), _, _, _ = np.linalg.lstsq(basis, scaled, rcond=None)
    return math.hypot(along, across), math.degrees(math.atan2(across, along)), tau


def block_parameters(band, frequencies):
    """pulse_gen, pol_drv and the core with the VCO and its buffers, one code and one sign a pulse;
    its first four pulses, at tx's trim codes, also choose the trim as tx's trim run does."""
    vectors = {"ab": "v(xcore.a)-v(xcore.b)", "q": "v(q)"}
    first, time, columns = tx.gated_run("core", band, CODES, POLS, vectors.items())
    keep = time >= tx.clock_edge(first) - 1e-9
    time = time[keep]
    tank, out, gate, ab, q = (columns[name][keep] for name in ("tank", "out", "gate", "ab", "q"))
    found, _ = measure.pulses(time, tank, out, gate, VDD, tx.SLOT_NS, ab)
    if len(found) != len(CODES):
        raise measure.MeasureError(f"the core run gave {len(found)} pulses for {len(CODES)} codes")
    begin, end, out_phasors, _ = measure.phasors(time, tank, out)
    _, _, ab_phasors, _ = measure.phasors(time, tank, ab)
    _, _, tank_phasors, _ = measure.phasors(time, tank, tank)
    mid = (begin + end) / 2
    trim, _ = tx.trim_choice({code: 1e9 * pulse["width"] for code, pulse in zip(CODES, found[:len(tx.TRIM_CODES)])})
    frequency = measure.frequency(time, tank, found[0]["rise"], found[-1]["rise"] + tx.SLOT_NS * 1e-9)
    tank_v = float(np.median(np.abs(tank_phasors)))
    signs = [1.0 if np.interp(pulse["centre"], time, q) > VDD / 2 else -1.0 for pulse in found]
    if sorted(set(signs)) != [-1.0, 1.0] or [int(sign > 0) for sign in signs] != POLS:
        raise measure.MeasureError(f"q followed {signs} instead of {POLS}")

    # on: quad gain, and the driver's from a - b to the output over the central 0.5 ns
    quad, driver = [], []
    for pulse, sign in zip(found, signs):
        central = np.abs(mid - pulse["centre"]) <= CENTRAL_NS / 2 * 1e-9
        quad.append(ratio(ab_phasors[central], tank_phasors[central]))
        driver.append(ratio(out_phasors[central], ab_phasors[central]) / sign)
    on = complex(np.mean(quad))
    through = complex(np.mean(driver))
    lag = 180.0 - math.degrees(cmath.phase(through)) % 360.0
    if not 1.0 < lag < 89.0:
        raise measure.MeasureError(f"the driver's lag of {lag:.1f} deg is outside one pole's reach")
    pole_hz = frequency / math.tan(math.radians(lag))
    pole = 1.0 / complex(1.0, frequency / pole_hz)
    driver_gain = abs(through) * math.hypot(1.0, frequency / pole_hz)

    # off: the residue over the last ns of each window, split by the sign q holds then
    residues = {1.0: [], -1.0: []}
    for k, pulse in enumerate(found):
        stop = found[k + 1]["rise"] if k + 1 < len(found) else pulse["rise"] + tx.SLOT_NS * 1e-9
        last = (begin >= stop - measure.RESIDUE_SPAN_NS * 1e-9) & (end <= stop)
        window_sign = 1.0 if np.interp(stop - 0.1e-9, time, q) > VDD / 2 else -1.0
        residues[window_sign].append(ratio(out_phasors[last], tank_phasors[last]))
    if not residues[1.0] or not residues[-1.0]:
        raise measure.MeasureError("the core run's windows do not hold both signs")
    follows = (np.mean(residues[1.0]) - np.mean(residues[-1.0])) / 2
    direct = complex((np.mean(residues[1.0]) + np.mean(residues[-1.0])) / 2)
    off = complex(follows / (-driver_gain * pole))

    # turn-off: the sample held at the driver's input
    phases = np.array([tank_phase(time, tank, pulse["fall"]) for pulse in found])
    hold_gain, hold_phase, hold_tau = fit_hold(time, out, found, begin, end, signs, phases, tank_v)

    # timing, from the clock's 50% rise, and the width line over the codes
    clock = measure.crossings(time, columns["clk"][keep], VDD / 2)
    pend = measure.crossings(time, columns["pend"][keep], VDD / 2)
    q_moves = np.sort(np.concatenate([measure.crossings(time, q, VDD / 2, True), measure.crossings(time, q, VDD / 2, False)]))
    delays, pends, q_delays, edges = [], [], [], []
    for pulse in found:
        edge = clock[clock <= pulse["rise"]][-1]
        delays.append(pulse["rise"] - edge)
        pends.append(pend[pend > edge][0] - pulse["fall"])
    for move in q_moves:
        q_delays.append(move - pend[pend < move][-1])
    for rise_from, rise_to in zip(measure.crossings(time, gate, 0.1 * VDD), measure.crossings(time, gate, 0.9 * VDD)):
        edges.append((rise_to - rise_from) / 0.8)
    gate_widths = [pulse["fall"] - pulse["rise"] for pulse in found]
    step, at_zero = np.polyfit(CODES, gate_widths, 1)
    pole_delay = 1.0 / (2 * math.pi * pole_hz)
    on_delay = np.mean([pulse["centre"] - pulse["width"] / 2 - pulse["rise"] for pulse in found]) - pole_delay
    off_delay = np.mean([pulse["centre"] + pulse["width"] / 2 - pulse["fall"] for pulse in found]) - pole_delay
    # below the gate's 10% point vgs is negative and the switches are off, so the envelope starts there at
    # the earliest; the period phasors are too coarse to see its edge, which is taken as the gate's or less
    on_delay = max(on_delay, ENVELOPE_EDGE_LEAST_S / 2)
    envelope_edge = min(float(np.mean(edges)), 2 * on_delay)

    parameters = {
        "F_BAND0_HZ": frequencies[0], "F_BAND1_HZ": frequencies[1],
        "F_BAND2_HZ": frequencies[2], "F_BAND3_HZ": frequencies[3],
        "TANK_V": tank_v,
        "GATE_DELAY_S": float(np.mean(delays)), "GATE_WIDTH_S": float(at_zero + step * trim), "TRIM_REF": trim,
        "TRIM_STEP_S": float(step), "GATE_EDGE_S": float(np.mean(edges)),
        "PEND_FROM_FALL_S": float(np.mean(pends)), "Q_DELAY_S": float(np.mean(q_delays)),
        "ENV_ON_DELAY_S": float(on_delay), "ENV_OFF_DELAY_S": float(off_delay),
        "ENV_EDGE_S": float(envelope_edge),
        "ON_GAIN": abs(on), "ON_PHASE_DEG": math.degrees(cmath.phase(on)),
        "OFF_GAIN": abs(off), "OFF_PHASE_DEG": math.degrees(cmath.phase(off)),
        "HOLD_GAIN": hold_gain, "HOLD_PHASE_DEG": hold_phase, "HOLD_TAU_S": hold_tau,
        "DRIVER_GAIN": driver_gain, "DRIVER_POLE_HZ": pole_hz,
        "DIRECT_GAIN": abs(direct), "DIRECT_PHASE_DEG": math.degrees(cmath.phase(direct)),
    }
    # the band chosen runs at the core run's own frequency, with the gating's pull in it
    parameters[f"F_BAND{band}_HZ"] = frequency
    return trim, parameters


def run_model(testbench, lines, parameters):
    """Compile and run a model testbench in the run folder, with its settings in TESTBENCH.svh."""
    lines = lines + ["`define MODEL_PARAMETERS " + ", ".join(
        f".{name}({value})" if isinstance(value, int) else f".{name}({value:.9e})" for name, value in parameters.items())]
    (RUN / f"{testbench.removeprefix('model_').removesuffix('_tb')}.svh").write_text("\n".join(lines) + "\n")
    sources = [str(ROOT / source) for source in SOURCES] + [str(ROOT / "tb" / f"{testbench}.sv")]
    build = ["iverilog", "-g2012", "-I", str(RUN), "-s", testbench, "-o", str(RUN / f"{testbench}.vvp")] + sources
    for command in (build, ["vvp", "-n", str(RUN / f"{testbench}.vvp")]):
        with open(RUN / "model.log", "a") as log:
            done = subprocess.run(command, cwd=RUN, stdout=log, stderr=subprocess.STDOUT)
        if done.returncode:
            sys.exit(f"model: {command[0]} failed; see {RUN / 'model.log'}")


def settings(band, trim):
    return [f"localparam real VDD_V = {VDD};", f"localparam logic [1:0] BAND = 2'd{band};",
            f"localparam logic [3:0] TRIM = 4'd{trim};",
            f"localparam real CLOCK_DELAY_S = {tx.CLOCK_DELAY_NS * 1e-9:.6e};"]


def model_record(parameters, band, trim):
    """The tx record's stimulus on the model, measured as the transistors' record is."""
    timing = tx.record_timing()
    lines = settings(band, trim) + [
        "localparam logic [15:0] WORD = 16'b" + "".join(str(bit) for bit in reversed(tx.WORD)) + ";",
        f"localparam real RESET_S = {timing['reset']:.6e};",
        f"localparam real LOAD_RISE_S = {timing['load_rise']:.6e};",
        f"localparam real LOAD_FALL_S = {timing['load_fall']:.6e};",
        f"localparam real START_S = {timing['start'] - 2e-9:.6e};",
        f"localparam real STOP_S = {timing['stop']:.6e};",
        f"localparam real SAMPLE_S = {SAMPLE_S:.6e};"]
    run_model("model_record_tb", lines, parameters)
    time, columns = measure.load_wrdata(RUN / "model_record.txt", ["tank", "out", "gate", "q", "ab"])
    keep = time >= timing["start"]
    return measure.figures(time[keep], columns["tank"][keep], columns["out"][keep], columns["gate"][keep],
                           columns["q"][keep], columns["ab"][keep], VDD, tx.SLOT_NS, timing["first"], tx.WORD, tx.SIGN_DEG)


def parameters_at_corner():
    """Band, trim and the model's parameters from the block runs at this corner."""
    tx.link_controller()
    (RUN / "model.log").unlink(missing_ok=True)
    band, frequencies = tx.band_search()
    trim, parameters = block_parameters(band, frequencies)
    return band, trim, parameters


def print_parameters(parameters):
    units = {"_HZ": ("ghz", 1e-9), "_S": ("ns", 1e9), "_V": ("mv", 1e3), "_DEG": ("deg", 1.0)}
    for name, value in parameters.items():
        suffix = next((end for end in units if name.endswith(end)), None)
        label, scale = units[suffix] if suffix else ("", 1.0)
        stem = name[: -len(suffix)] if suffix else name
        print(f"{stem.lower()}{'_' + label if label else ''} = {value * scale:.6g}")


def main():
    band, trim, parameters = parameters_at_corner()
    model = model_record(parameters, band, trim)
    transistors = tx.record(band, trim)
    for name in ("leak_dbc", "amp_lo_mv", "amp_hi_mv", "width_lo_ns", "width_hi_ns", "phase_deg", "imbal_db", "bits_ok"):
        print(f"{name} = {float(model[name]):.6g}")
    print(f"transistor_leak_dbc = {transistors['leak_dbc']:.6g}")
    print(f"transistor_amp_lo_mv = {transistors['amp_lo_mv']:.6g}")
    print(f"agree_db = {abs(model['leak_dbc'] - transistors['leak_dbc']):.6g}")
    print(f"band = {band}")
    print(f"trim = {trim}")
    print_parameters(parameters)


if __name__ == "__main__":
    try:
        main()
    except measure.MeasureError as error:
        sys.exit(f"model: {error}")
