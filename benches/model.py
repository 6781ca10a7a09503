"""model: the real-number model's parameters from short block runs at the corner, its 16-pulse record
measured like the transistors', and the transistor record of the same corner."""

import cmath
import math
import os
import pathlib
import re
import subprocess
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import measure  # noqa: E402
import tx  # noqa: E402
from runner import HELD_OFF_CORE, LOAD, ROOT, RUN, VDD, transient  # noqa: E402

# the agreement row's skew: the balanced quad's carrier lies under the simulator's floor, so the row reads
# the leakage with this coupling from bp to a added outside the IP, in the core run and the record alike
SKEW_F = 0.03e-15
# the nominal comparison, both sides at the simulator's floor, under no row: a second core run and a
# second transistor record a corner, about 22 CPU-minutes over four corners, which CI's budget does not
# hold; `make model-floor` sets this
NOMINAL = os.environ.get("MODEL_NOMINAL") == "1"
# each pulse's trim code and q: both signs, flips and runs; codes 5 and 10 twice, for the trim choice
CODES = [0, 5, 10, 15, 10, 5]
POLS = [1, 1, 0, 0, 1, 0]
CENTRAL_NS = 0.5
SAMPLE_S = 2e-12
ENVELOPE_EDGE_LEAST_S = 10e-12
SOURCES = ["rtl/ctrl.sv", "model/tyrgate_model.sv", "tb/slot_clock.sv"]

# tuning runs: vtune at these points and at vdd/2 and vdd - 0.1 V, each band from its own operating point,
# since a band stepped inside a run leaves the banks' bias moving for ~10 ns and the tank ~10% high
TUNE_LOW_V = (0.1, 0.3)
TUNE_TOP_MARGIN_V = 0.1
TUNE_STOP_NS = 7.0
TUNE_READ_NS = 2.0
# the varactor's transition, searched around vdd/2 where its gate is biased
TUNE_CENTRES_V = np.arange(-0.6, 0.3001, 0.005)
TUNE_WIDTHS_V = np.geomspace(0.02, 0.8, 80)

# the core run: the first pulse read after the carrier source has run this many slots
CORE_FIRST_SLOT = 1
# two idle slots after the pulses, fire low and every pin quiet: the clock's own feedthrough, read around
# each clock edge in them
IDLE_SLOTS = 2
FEED_NS = (-0.3, 0.5)
# the steady carrier in the idle slots, read on the periods outside this span about every clock edge
FEED_CLEAR_NS = (-0.5, 1.0)
# the model's feedthrough at each clock edge: a triangle this wide each side of its peak
FEED_EDGE_S = 25e-12
# the reading per volt of that triangle: kicks spread over the tank's phase on a synthetic record
FEED_KICKS = 48
FEED_SPACING_S = 3.1e-9
# the restore at a and b, read on a - b after each fall, before q can move
RESTORE_FIT_NS = (0.06, 0.24)
# the instant the driver's input is left holding, searched about the gate's 50% fall over less than half
# a period, since half a period on the same wave is held with the opposite sign
SAMPLE_DELAYS_S = np.arange(-45e-12, 15.5e-12, 0.5e-12)
# the driver's gain to the held baseband, read on the output's period means after each fall, before the
# leakage window opens
BASEBAND_NS = (0.1, 0.9)
CHAIN_STEP_S = 1e-12
# the steady residue, read clear of the next clock edge and of the previous pulse's coupling
STEADY_NS = (2.0, 0.75)
# the output coupling, as runner.LOAD puts it: 10 pF into 50 ohm a side
COUPLING_F = 10e-12
LOAD_OHM = 50.0
# the driver's output resistance is read at a frequency where the coupling is open
ZOUT_HZ = 1e5


def ratio(numerator, denominator):
    return complex(numerator.sum() / denominator.sum())


def tuning_run(band, vtune):
    """The VCO with its buffers and the core held off, from the operating point at one band and vtune; its
    frequency, tank amplitude and tank common mode over the last TUNE_READ_NS."""
    held = "vvt vt_drive 0 {vdd/2}\n"
    body = tx.common()
    if held not in body:
        raise measure.MeasureError("tx's deck no longer holds vtune at vdd/2 where the tuning run sets it")
    body = body.replace(held, f"vvt vt_drive 0 {vtune:.4f}\n") + tx.band_pins(band) + tx.vco_group() + HELD_OFF_CORE
    time, columns = transient("model", f"tune_b{band}_{int(round(vtune * 1000))}mv", body, TUNE_STOP_NS,
                              ["v(tp)", "v(tn)"], {"tank": "v(tp)-v(tn)", "cm": "(v(tp)+v(tn))/2"})
    begin, end, values, _ = measure.phasors(time, columns["tank"], columns["tank"])
    stop = TUNE_STOP_NS * 1e-9
    start = stop - TUNE_READ_NS * 1e-9
    inside = (begin >= start) & (end <= stop)
    if not inside.any():
        raise measure.MeasureError(f"band {band} at vtune {vtune:.3f} V: no whole tank period read")
    return (measure.frequency(time, columns["tank"], start, stop), float(np.median(np.abs(values[inside]))),
            measure.window_mean(time, columns["cm"], start, stop))


def tune_shape(vtune, vdd, centre, width):
    """The varactor's transition: its gate sits at vdd/2, so it follows vtune - vdd/2."""
    return np.tanh((np.asarray(vtune) - vdd / 2 - centre) / width)


def fit_tuning(vtunes, vdd, frequencies, amplitudes):
    """f = F_b / sqrt(1 + X_b t) and A = A_b + B_b t with t = tanh((vtune - vdd/2 - c) / w) shared by the
    bands, as the varactor is; 1/f^2 is linear in the tank's capacitance. Rows are vtune points, columns
    bands. c and w by search, the bands' terms by least squares. Returns c, w, F, X, A, B (per band)."""
    vtunes = np.asarray(vtunes, dtype=float)
    inverse = 1.0 / np.asarray(frequencies, dtype=float) ** 2
    scale = inverse.mean(axis=0)
    best = None
    for centre in TUNE_CENTRES_V:
        shapes = tune_shape(vtunes[None, :], vdd, centre, TUNE_WIDTHS_V[:, None])
        for shape, width in zip(shapes, TUNE_WIDTHS_V):
            basis = np.column_stack([np.ones_like(shape), shape])
            solution, _, rank, _ = np.linalg.lstsq(basis, inverse / scale, rcond=None)
            if rank < 2:
                continue
            error = float(np.sum((basis @ solution - inverse / scale) ** 2))
            if best is None or error < best[0]:
                best = (error, centre, width, solution * scale)
    if best is None:
        raise measure.MeasureError("the tuning runs do not span the varactor's transition")
    _, centre, width, solution = best
    shape = tune_shape(vtunes, vdd, centre, width)
    basis = np.column_stack([np.ones_like(shape), shape])
    (tank, slope), _, _, _ = np.linalg.lstsq(basis, np.asarray(amplitudes, dtype=float), rcond=None)
    return centre, width, 1.0 / np.sqrt(solution[0]), solution[1] / solution[0], tank, slope


def tuning(vdd):
    """Tuning runs at the corner: the band for the target at vdd/2 (as tx's band search picks it), the
    model's f(band, vtune) and tank amplitude, and the tank's amplitude, frequency and common mode there."""
    vtunes = [*TUNE_LOW_V, round(vdd / 2, 4), round(vdd - TUNE_TOP_MARGIN_V, 4)]
    runs = [[tuning_run(band, vtune) for band in range(4)] for vtune in vtunes]
    frequencies = np.array([[f for f, _, _ in run] for run in runs])
    amplitudes = np.array([[a for _, a, _ in run] for run in runs])
    centre_row = runs[2]
    band = min(range(4), key=lambda code: abs(centre_row[code][0] - tx.TARGET_GHZ * 1e9))
    centre, width, f_band, pull, tank, slope = fit_tuning(vtunes, vdd, frequencies, amplitudes)
    parameters = {"VDD_FIT_V": vdd, "VTUNE_LO_V": min(vtunes), "VTUNE_HI_V": max(vtunes),
                  "VAR_CENTRE_V": float(centre), "VAR_WIDTH_V": float(width)}
    for code in range(4):
        parameters[f"F_BAND{code}_HZ"] = float(f_band[code])
        parameters[f"TUNE_BAND{code}"] = float(pull[code])
        parameters[f"TANK_BAND{code}_V"] = float(tank[code])
        parameters[f"TANK_TUNE{code}_V"] = float(slope[code])
    for vtune, run in zip(vtunes, runs):
        for code, (f, a, _) in enumerate(run):
            print(f"tune_b{code}_{int(round(vtune * 1000))}mv_ghz = {f / 1e9:.6g}")
            print(f"tune_b{code}_{int(round(vtune * 1000))}mv_tank_mv = {a * 1e3:.6g}")
    return band, parameters, centre_row[band]


def carrier(frequency, amplitude, common):
    """The tank as an ideal source: amplitude differential, at the tank's common mode, hung from vdd as the
    coil's centre tap hangs it, so a supply step reaches the buffers' gates as it does from the tank."""
    offset = common - VDD
    return (f"vtp tp vdd sin({offset:.5f} {amplitude / 2:.5f} {frequency:.6e} 0 0 0)\n"
            f"vtn tn vdd sin({offset:.5f} {amplitude / 2:.5f} {frequency:.6e} 0 0 180)\n"
            "xbias vdd vss ibias vbt vbb vbd vsw bias\nxbuf vdd vss tp tn bp bn vbb vsw vco_buf\n"
            "xwbuf vss bp bn wires_vco_buf\nxwbias vss vbt vbb vbd vsw wires_bias\n")


def core_run(band, tank, skew, name):
    """The core and its real neighbours (buffers, bias, pulse_gen, pol_drv, their wires, the supply and the
    loads) driven by a carrier source at the tank's frequency, amplitude and common mode; one code and one
    sign a pulse; skew (F) from bp to a outside the core. Also the differential output resistance at
    ZOUT_HZ, from an ac run at the operating point."""
    frequency, amplitude, common = tank
    first = CORE_FIRST_SLOT
    body = tx.common() + tx.clock() + tx.band_pins(band) + carrier(frequency, amplitude, common) + LOAD
    body += tx.static("rst_n", "{vdd}")
    body += tx.pwl_pin("fire", [(0.0, 1), (tx.clock_edge(first + len(CODES) - 1) + tx.SLOT_NS / 2 * 1e-9, 0)])
    changes = [(0.0, POLS[0])] + [(tx.clock_edge(first + k - 1) - tx.SLOT_NS / 2 * 1e-9, pol) for k, pol in enumerate(POLS)]
    body += tx.pwl_pin("pol", [(t, pol) for t, pol in changes if t >= 0.0])
    body += ("xpulse vdd vss clk fire rst_n trim3 trim2 trim1 trim0 gate goff pend pulse_gen\n"
             "xpol vdd vss pend pol rst_n q qb pol_drv\n"
             "xcore vdd vss bp bn gate goff q qb vsw vbd outp outn core\n"
             "xwpulse gate goff pend vss wires_pulse_gen\nxwpol q qb vss wires_pol_drv\n"
             "izout outp outn dc 0 ac 1\n")
    body += tx.trim_pins(first, CODES) + tx.skew_cap("bp", "xcore.a", skew)
    lets = {"tank": "v(tp)-v(tn)", "out": "v(outp)-v(outn)", "gate": "v(gate)", "clk": "v(clk)", "pend": "v(pend)",
            "ab": "v(xcore.a)-v(xcore.b)", "q": "v(q)"}
    saves = ["v(tp)", "v(tn)", "v(outp)", "v(outn)", "v(gate)", "v(clk)", "v(pend)", "v(xcore.a)", "v(xcore.b)", "v(q)"]
    after = [f"ac lin 1 {ZOUT_HZ:g} {ZOUT_HZ:g}", "let zout = mag(v(outp)-v(outn))", "echo zout_ohm = $&zout"]
    stop = tx.clock_edge(first + len(CODES) + IDLE_SLOTS) * 1e9 + 0.8
    time, columns = transient("model", name, body, stop, saves, lets, after=after)
    log = (RUN / f"{name}.log").read_text(errors="replace")
    found = re.findall(r"^zout_ohm = ([-+0-9.eE]+)", log, re.M)
    if not found:
        raise measure.MeasureError("the core run's ac analysis gave no output resistance")
    return first, time, columns, float(found[-1])


def fit_restore(time, ab, falls):
    """The restore's time constant at a and b: a - b after each fall, where the switches are off and q has
    not moved, as h exp(-t / tau), by a line through log |a - b|; the median over the pulses."""
    taus = []
    for fall in falls:
        inside = (time >= fall + RESTORE_FIT_NS[0] * 1e-9) & (time <= fall + RESTORE_FIT_NS[1] * 1e-9)
        held = ab[inside]
        if np.count_nonzero(inside) < 4 or np.any(held == 0.0) or np.any(np.sign(held) != np.sign(held[0])):
            continue
        slope, _ = np.polyfit(time[inside] - fall, np.log(np.abs(held)), 1)
        if slope < 0:
            taus.append(-1.0 / slope)
    if len(taus) < 2:
        raise measure.MeasureError("a - b did not decay after enough falls to read the restore")
    return float(np.median(taus))


def fit_sample(time, ab, falls, on, tau):
    """Where and how much of the quad's output the driver's input keeps as the switches open: a - b after
    each fall as (1 - k) on(fall + d) exp(-(t - d) / tau), on(t) the quad's on output; d by search, 1 - k
    by least squares over every pulse. The rest, k, is the channel charge, which follows the signal."""
    spans = []
    for fall in falls:
        inside = (time >= fall + RESTORE_FIT_NS[0] * 1e-9) & (time <= fall + RESTORE_FIT_NS[1] * 1e-9)
        spans.append((fall, time[inside] - fall, ab[inside]))
    best = None
    held = np.concatenate([values for _, _, values in spans])
    for delay in SAMPLE_DELAYS_S:
        basis = np.concatenate([on(fall + delay) * np.exp(-(after - delay) / tau) for fall, after, _ in spans])
        kept = float(basis @ held / (basis @ basis))
        error = float(np.sum((kept * basis - held) ** 2))
        # half a period on, the same wave held with the opposite sign: the charge cannot invert it
        if 0.0 < kept <= 1.0 and (best is None or error < best[0]):
            best = (error, delay, kept)
    if best is None:
        raise measure.MeasureError("a - b after the falls does not follow the quad's output held")
    _, delay, kept = best
    if delay in (SAMPLE_DELAYS_S[0], SAMPLE_DELAYS_S[-1]):
        raise measure.MeasureError(f"the held sample's instant came out at the search's edge, {delay * 1e12:.1f} ps")
    return float(delay), 1.0 - kept


def chain(time, x, pole_hz, out_ratio, out_tau):
    """The model's driver pole and output coupling on x (the driver's input times its gain), on a grid of
    CHAIN_STEP_S: out = d + rho y, d one pole of x, tau_o y' = d - y."""
    grid = np.arange(time[0], time[-1], CHAIN_STEP_S)
    drive = np.interp(grid, time, x)
    pole = math.exp(-CHAIN_STEP_S * 2 * math.pi * pole_hz)
    coupling_decay = math.exp(-CHAIN_STEP_S / out_tau)
    driven, coupled = np.empty_like(drive), np.empty_like(drive)
    d = y = 0.0
    for k, value in enumerate(drive):
        d = value + (d - value) * pole
        y = d + (y - d) * coupling_decay
        driven[k], coupled[k] = d, y
    return grid, driven + out_ratio * coupled


def fit_baseband(time, tank, out, drive, falls, pole_hz, out_ratio, out_tau):
    """The driver's gain to the held baseband over its gain to the carrier: the output's period means
    BASEBAND_NS after each fall against those of the model's chain driven by -G s (a - b) of the same run."""
    grid, predicted = chain(time, drive, pole_hz, out_ratio, out_tau)
    begin, end, _, measured = measure.phasors(time, tank, out)
    _, _, _, modelled = measure.phasors(grid, np.interp(grid, time, tank), predicted)
    if len(modelled) != len(measured):
        raise measure.MeasureError("the chain's periods do not match the run's")
    after = np.zeros(len(begin), dtype=bool)
    for fall in falls:
        after |= (begin >= fall + BASEBAND_NS[0] * 1e-9) & (end <= fall + BASEBAND_NS[1] * 1e-9)
    if np.count_nonzero(after) < 4:
        raise measure.MeasureError("too few periods after the falls to read the baseband gain")
    return float(measured[after] @ modelled[after] / (modelled[after] @ modelled[after]))


def tank_phase(time, tank, at):
    """Phase (rad) of tank = A sin(phase) at the times at, from the rising zero crossings around them."""
    zeros = measure.crossings(time, tank, 0.0)
    at = np.asarray(at, dtype=float)
    index = np.searchsorted(zeros, at, side="right")
    if np.any(index == 0) or np.any(index >= len(zeros)):
        raise measure.MeasureError("no tank period around a gate fall")
    before, after = zeros[index - 1], zeros[index]
    return 2 * math.pi * (at - before) / (after - before)


def feedthrough(time, tank, out, edges, others=()):
    """The clock's feedthrough: the largest carrier phasor of out around each of the edges (V), less the
    steady carrier, the median phasor of the periods clear of these and the other edges. A leakage that
    does not come from the clock (an uncancelled coupling into a) would otherwise read as feedthrough."""
    begin, end, values, _ = measure.phasors(time, tank, out)
    mid = (begin + end) / 2
    clear = np.ones(len(mid), dtype=bool)
    for edge in [*edges, *others]:
        clear &= (mid < edge + FEED_CLEAR_NS[0] * 1e-9) | (mid > edge + FEED_CLEAR_NS[1] * 1e-9)
    if not clear.any():
        raise measure.MeasureError("no tank period clear of the quiet clock edges")
    steady = complex(np.median(values[clear].real), np.median(values[clear].imag))
    readings = []
    for edge in edges:
        near = (mid >= edge + FEED_NS[0] * 1e-9) & (mid <= edge + FEED_NS[1] * 1e-9)
        if not near.any():
            raise measure.MeasureError("no tank period around a quiet clock edge")
        readings.append(np.abs(values[near] - steady).max())
    return np.array(readings)


def kick(time, edges, width):
    """Unit triangles of half-base width, each starting at one of the edges."""
    shape = np.zeros_like(time)
    for edge in edges:
        shape += np.clip(1.0 - np.abs(time - edge - width) / width, 0.0, None)
    return shape


def kick_reading(frequency, width):
    """What the period phasors read (their largest near the kick) for a unit triangle kick of half-base width
    on a tank of this frequency; the median over kicks spread over the tank's phase."""
    time = np.arange(0.0, FEED_SPACING_S * (FEED_KICKS + 1), 1e-12)
    edges = FEED_SPACING_S * (np.arange(FEED_KICKS) + 0.5)
    readings = feedthrough(time, np.sin(2 * np.pi * frequency * time), kick(time, edges, width), edges)
    return float(np.median(readings))


def coupling(zout_ohm):
    """The output coupling from the driver's output resistance: out = d + rho LP(d), LP one pole at tau."""
    resistance = zout_ohm / 2
    return resistance / LOAD_OHM, COUPLING_F * (resistance + LOAD_OHM)


def block_parameters(band, tank, skew, name):
    """The core run's figures: gate, trim, quad, commutator and driver, the steady residue, the restore."""
    first, time, columns, zout = core_run(band, tank, skew, name)
    keep = time >= tx.clock_edge(first) - 1e-9
    time = time[keep]
    tank_wave, out, gate, ab, q = (columns[name][keep] for name in ("tank", "out", "gate", "ab", "q"))
    found, _ = measure.pulses(time, tank_wave, out, gate, VDD, tx.SLOT_NS, ab)
    if len(found) != len(CODES):
        raise measure.MeasureError(f"the core run gave {len(found)} pulses for {len(CODES)} codes")
    begin, end, out_phasors, _ = measure.phasors(time, tank_wave, out)
    _, _, ab_phasors, _ = measure.phasors(time, tank_wave, ab)
    _, _, tank_phasors, _ = measure.phasors(time, tank_wave, tank_wave)
    mid = (begin + end) / 2
    widths = {}
    for code, pulse in zip(CODES, found):
        widths.setdefault(code, []).append(1e9 * pulse["width"])
    trim, _ = tx.trim_choice({code: float(np.mean(values)) for code, values in widths.items()})
    frequency = tank[0]
    signs = [1.0 if np.interp(pulse["centre"], time, q) > VDD / 2 else -1.0 for pulse in found]
    if sorted(set(signs)) != [-1.0, 1.0] or [int(sign > 0) for sign in signs] != POLS:
        raise measure.MeasureError(f"q followed {signs} instead of {POLS}")
    out_ratio, out_tau = coupling(zout)
    through_coupling = 1.0 + out_ratio / complex(1.0, 2 * math.pi * frequency * out_tau)

    # on: quad gain, and the driver's from a - b to the output over the central 0.5 ns
    quad, driver = [], []
    for pulse, sign in zip(found, signs):
        central = np.abs(mid - pulse["centre"]) <= CENTRAL_NS / 2 * 1e-9
        quad.append(ratio(ab_phasors[central], tank_phasors[central]))
        driver.append(ratio(out_phasors[central], ab_phasors[central]) / sign / through_coupling)
    on = complex(np.mean(quad))
    through = complex(np.mean(driver))
    lag = 180.0 - math.degrees(cmath.phase(through)) % 360.0
    if not 1.0 < lag < 89.0:
        raise measure.MeasureError(f"the driver's lag of {lag:.1f} deg is outside one pole's reach")
    pole_hz = frequency / math.tan(math.radians(lag))
    pole = 1.0 / complex(1.0, frequency / pole_hz)
    driver_gain = abs(through) * math.hypot(1.0, frequency / pole_hz)

    # off: the steady residue before each next pulse, split by the sign q holds then
    residues = {1.0: [], -1.0: []}
    for k, pulse in enumerate(found):
        stop = found[k + 1]["rise"] if k + 1 < len(found) else pulse["rise"] + tx.SLOT_NS * 1e-9
        steady = (begin >= stop - STEADY_NS[0] * 1e-9) & (end + (end - begin) / 2 <= stop - STEADY_NS[1] * 1e-9)
        window_sign = 1.0 if np.interp(stop - STEADY_NS[1] * 1e-9, time, q) > VDD / 2 else -1.0
        residues[window_sign].append(ratio(out_phasors[steady], tank_phasors[steady]))
    if not residues[1.0] or not residues[-1.0]:
        raise measure.MeasureError("the core run's windows do not hold both signs")
    follows = (np.mean(residues[1.0]) - np.mean(residues[-1.0])) / 2
    direct = complex((np.mean(residues[1.0]) + np.mean(residues[-1.0])) / 2)
    off = complex(follows / (-driver_gain * pole * through_coupling))
    falls = [pulse["fall"] for pulse in found]
    restore_tau = fit_restore(time, ab, falls)
    tank_v = float(np.median(np.abs(tank_phasors)))

    def quad_on(at):
        return tank_v * abs(on) * np.sin(tank_phase(time, tank_wave, at) + cmath.phase(on))

    sample_delay, injection = fit_sample(time, ab, falls, quad_on, restore_tau)
    sign_now = np.where(q > VDD / 2, 1.0, -1.0)
    baseband = fit_baseband(time, tank_wave, out, -driver_gain * sign_now * ab, falls, pole_hz, out_ratio, out_tau)

    # the clock's own feedthrough, in the idle slots
    clock = columns["clk"][keep]
    quiet = time >= tx.clock_edge(first + len(CODES)) + tx.SLOT_NS / 2 * 1e-9 - 1e-9
    clock_falls = measure.crossings(time[quiet], clock[quiet], VDD / 2, False)
    clock_rises = measure.crossings(time[quiet], clock[quiet], VDD / 2, True)
    per_volt = kick_reading(frequency, FEED_EDGE_S)
    fed_fall = float(feedthrough(time[quiet], tank_wave[quiet], out[quiet], clock_falls, clock_rises).max()) / per_volt
    fed_rise = float(feedthrough(time[quiet], tank_wave[quiet], out[quiet], clock_rises, clock_falls).max()) / per_volt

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
        "GATE_DELAY_S": float(np.mean(delays)), "GATE_WIDTH_S": float(at_zero + step * trim), "TRIM_REF": trim,
        "TRIM_STEP_S": float(step), "GATE_EDGE_S": float(np.mean(edges)),
        "PEND_FROM_FALL_S": float(np.mean(pends)), "Q_DELAY_S": float(np.mean(q_delays)),
        "ENV_ON_DELAY_S": float(on_delay), "ENV_OFF_DELAY_S": float(off_delay),
        "ENV_EDGE_S": float(envelope_edge),
        "ON_GAIN": abs(on), "ON_PHASE_DEG": math.degrees(cmath.phase(on)),
        "OFF_GAIN": abs(off), "OFF_PHASE_DEG": math.degrees(cmath.phase(off)),
        "RESTORE_TAU_S": restore_tau, "SAMPLE_DELAY_S": sample_delay, "INJECTION": injection,
        "DRIVER_GAIN": driver_gain, "DRIVER_POLE_HZ": pole_hz, "BASEBAND_GAIN": baseband,
        "OUT_RATIO": out_ratio, "OUT_TAU_S": out_tau,
        "DIRECT_GAIN": abs(direct), "DIRECT_PHASE_DEG": math.degrees(cmath.phase(direct)),
        "FEED_FALL_V": fed_fall, "FEED_RISE_V": fed_rise, "FEED_EDGE_S": FEED_EDGE_S,
    }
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


def model_record(parameters, band, trim, name):
    """The tx record's stimulus on the model, measured as the transistors' record is; its columns are kept
    as NAME.txt."""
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
    (RUN / "model_record.txt").replace(RUN / f"{name}.txt")
    time, columns = measure.load_wrdata(RUN / f"{name}.txt", ["tank", "out", "gate", "q", "ab"])
    keep = time >= timing["start"]
    return measure.figures(time[keep], columns["tank"][keep], columns["out"][keep], columns["gate"][keep],
                           columns["q"][keep], columns["ab"][keep], VDD, tx.SLOT_NS, timing["first"], tx.WORD, tx.SIGN_DEG)


def parameters_at_corner(skews):
    """Band, and the trim and the model's parameters for each skew, from the block runs at this corner."""
    tx.link_controller()
    (RUN / "model.log").unlink(missing_ok=True)
    if not LOAD.startswith(f"cop outp op_load {COUPLING_F * 1e12:g}p\nrop op_load 0 {LOAD_OHM:g}\n"):
        raise measure.MeasureError("the benches' output load is no longer the coupling the model reads")
    band, tuned, tank = tuning(VDD)
    found = {}
    for skew, name in skews.items():
        trim, core = block_parameters(band, tank, skew, name)
        found[skew] = (trim, {**tuned, **core})
    return band, found


def print_parameters(parameters):
    units = {"_HZ": ("ghz", 1e-9), "_S": ("ns", 1e9), "_V": ("mv", 1e3), "_DEG": ("deg", 1.0)}
    for name, value in parameters.items():
        suffix = next((end for end in units if name.endswith(end)), None)
        label, scale = units[suffix] if suffix else ("", 1.0)
        stem = name[: -len(suffix)] if suffix else name
        print(f"{stem.lower()}{'_' + label if label else ''} = {value * scale:.6g}")


FIGURES = ("leak_dbc", "leak_floor_dbc", "leak_window_dbc", "baseband_rise_mv", "baseband_fall_mv", "baseband_rise_ratio",
           "baseband_fall_ratio", "amp_lo_mv", "amp_hi_mv", "width_lo_ns", "width_hi_ns", "phase_deg", "imbal_db", "bits_ok")


def main():
    band, found = parameters_at_corner({SKEW_F: "core", 0.0: "core_nominal"} if NOMINAL else {SKEW_F: "core"})
    trim, parameters = found[SKEW_F]
    model = model_record(parameters, band, trim, "model_record")
    transistors = tx.record(band, trim, SKEW_F, "record")
    for name in FIGURES:
        print(f"{name} = {float(model[name]):.6g}")
    for name in FIGURES[:-1]:
        print(f"transistor_{name} = {float(transistors[name]):.6g}")
    print(f"agree_db = {abs(model['leak_dbc'] - transistors['leak_dbc']):.6g}")

    print(f"skew_ff = {SKEW_F * 1e15:.6g}")
    print(f"band = {band}")
    print(f"trim = {trim}")
    if NOMINAL:
        nominal_trim, nominal_parameters = found[0.0]
        model_nominal = model_record(nominal_parameters, band, nominal_trim, "model_record_nominal")
        transistors_nominal = tx.record(band, nominal_trim, 0.0, "record_nominal")
        for name in ("leak_dbc", "leak_floor_dbc"):
            print(f"nominal_{name} = {float(model_nominal[name]):.6g}")
            print(f"transistor_nominal_{name} = {float(transistors_nominal[name]):.6g}")
        print(f"agree_floor_db = {abs(model_nominal['leak_dbc'] - transistors_nominal['leak_dbc']):.6g}")
        print(f"nominal_trim = {nominal_trim}")
    print_parameters(parameters)


if __name__ == "__main__":
    try:
        main()
    except measure.MeasureError as error:
        sys.exit(f"model: {error}")
