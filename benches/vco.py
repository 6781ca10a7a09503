"""vco: band and tuning sweep, start-up, tank amplitude and device voltages of the vco group.

bias + coil + vco + vco_buf, loaded by the core held off into its 50 ohm loads, with the seeded tank noise estimate.
Each band code and vtune end runs twice: 11.5 ns from the operating point (the supply at vdd, the
oscillation started by a 0.1 ns current pulse across the tank) for the settled frequency, amplitude,
swing and power, read
from 7.5 ns on, since after a supply ramp the varactor gates take about 100 ns to reach their bias
(doc/failures.md); and 11.5 ns from a 1 ns ramp of the supply, with ibias rising beside it from zero,
for start-up, to 90% of the first run's amplitude.
The largest device voltages are taken over both. A last ramp run repeats the lowest-frequency
setting with the noise at x0.1, so start-up is shown to follow the growth time constant and not the
noise seed [R3]. The switch level vsw settles over ~5 x 48 ns, far beyond these runs, so a separate
500 ns run of the bias with the buffers and the quad, without the tank, gives vsw_v; with the tank
running, vsw moved by 0.1 mV at slow_hot.
"""

import math
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import measure  # noqa: E402
from runner import HELD_OFF_CORE, VDD, includes, transient  # noqa: E402

SETTLED_STOP_NS = 11.5
SETTLED_FROM_NS = 7.5
# 0.5 ns past the start-up row's 10 ns after the ramp, so a start-up that misses the row reads as missed
RAMP_STOP_NS = 11.5
RAMP_NS = 1.0
STEADY = 1e-3  # the frequency's largest change from the window's first half to its second
STARTED_V = 0.2
LEVEL_STOP_NS = 500.0
LEVEL_FROM_NS = 450.0
LEVELS = ["ip/wires/vco.sp", "ip/wires/vco_buf.sp", "ip/wires/bias.sp", "benches/tank_noise.sp"]
# node pairs across which a MOS terminal pair sits: (name, plus, minus); "0" is vss
DEVICE_PAIRS = {
    "pair": [("v(tp)", "v(xvco.tail)"), ("v(tn)", "v(xvco.tail)"), ("v(tp)", "v(tn)"), ("v(tp)", "0"), ("v(tn)", "0")],
    "varactor": [("v(xvco.vgp)", "0"), ("v(xvco.vgn)", "0"), ("v(xvco.vgp)", "v(vtune)"), ("v(xvco.vgn)", "v(vtune)")],
    "bank": [("v(xvco.x0p)", "0"), ("v(xvco.x0n)", "0"), ("v(xvco.x1p)", "0"), ("v(xvco.x1n)", "0"),
             ("v(xvco.x0p)", "v(xvco.x0n)"), ("v(xvco.x1p)", "v(xvco.x1n)")],
    "tail": [("v(xvco.tail)", "0")],
    "buf": [("v(xbuf.dp)", "0"), ("v(xbuf.dn)", "0"), ("v(xbuf.dp)", "v(xbuf.gp)"), ("v(xbuf.dn)", "v(xbuf.gn)")],
}


def deck(band, vtune, noise_scale, ramp):
    """One setting, its supply ramped from zero in RAMP_NS or held at vdd from the operating point on."""
    supply = f"pwl(0 0 {RAMP_NS}n {{vdd}})" if ramp else "{vdd}"
    # ibias comes from a reference on the same supply, so it rises with it
    reference = f"pwl(0 0 {RAMP_NS}n 50u)" if ramp else "50u"
    return (includes(LEVELS)
            + f".param noise_scale={noise_scale}\n"
            f"vsup sup 0 {supply}\nlsup sup sup_l 1n\nrsup sup_l vdd 0.5\nvss vss 0 0\n"
            f"iib sup ibias_src {reference}\nrib ibias_src ibias 1\nrleak sup ibias 1meg\n"
            f"vvt vt_drive 0 {vtune}\nrvt vt_drive vtune 10k\ncvt vtune 0 10p\n"
            f"vb1 b1_drive 0 {{{band >> 1}*vdd}}\nrb1 b1_drive band1 1k\n"
            f"vb0 b0_drive 0 {{{band & 1}*vdd}}\nrb0 b0_drive band0 1k\n"
            "xbias vdd vss ibias vbt vbb vbd vsw bias\nxcoil tp tn ct coil\n"
            "xvco vdd vss tp tn ct vtune band1 band0 vbt vco\nxbuf vdd vss tp tn bp bn vbb vsw vco_buf\n"
            "xwvco vss tp tn vtune band1 band0 wires_vco\nxwbuf vss bp bn wires_vco_buf\n"
            "xwbias vss vbt vbb vbd vsw wires_bias\n"
            + HELD_OFF_CORE
            # the start-up seed: trrandom repeats the same sequence in every run
            + "itank tp tn dc 0 trrandom(2 {tank_noise_step} 0 {tank_noise_rms*noise_scale} 0)\n"
            # a settled run's tank is started ~50 mV apart, since from the noise alone band 00 at
            # vtune's foot was still growing at SETTLED_FROM_NS at slow_hot under mismatch
            + ("" if ramp else "ikick tp tn pwl(0 0 10p 1m 90p 1m 100p 0)\n"))


def level_deck():
    return (includes(LEVELS)
            + f"vramp sup 0 pwl(0 0 {RAMP_NS}n {{vdd}})\nlsup sup sup_l 1n\nrsup sup_l vdd 0.5\nvss vss 0 0\n"
            f"iib sup ibias_src pwl(0 0 {RAMP_NS}n 50u)\nrib ibias_src ibias 1\nrleak sup ibias 1meg\n"
            "rtp tp vdd 1\nrtn tn vdd 1\n"
            "xbias vdd vss ibias vbt vbb vbd vsw bias\nxbuf vdd vss tp tn bp bn vbb vsw vco_buf\n"
            "xwbuf vss bp bn wires_vco_buf\nxwbias vss vbt vbb vbd vsw wires_bias\n"
            + HELD_OFF_CORE)


def switch_level():
    """vsw over the level run's last 50 ns, and its change from that window's first half to its second."""
    time, columns = transient("vco", "level", level_deck(), LEVEL_STOP_NS, ["v(vsw)"], {"vsw": "v(vsw)"}, "50p")
    start, stop = LEVEL_FROM_NS * 1e-9, LEVEL_STOP_NS * 1e-9
    middle = (start + stop) / 2
    level = columns["vsw"]
    drift = measure.window_mean(time, level, middle, stop) - measure.window_mean(time, level, start, middle)
    return measure.window_mean(time, level, start, stop), drift


def simulate(name, body, stop_ns):
    lets = {"tank": "v(tp)-v(tn)", "buf": "v(bp)-v(bn)", "vtp": "v(tp)", "vtn": "v(tn)", "supply": "-i(vsup)"}
    for group, pairs in DEVICE_PAIRS.items():
        for k, (plus, minus) in enumerate(pairs):
            lets[f"{group}{k}"] = plus if minus == "0" else f"{plus}-{minus}"
    nodes = sorted({node for pairs in DEVICE_PAIRS.values() for pair in pairs for node in pair if node != "0"})
    save = ["v(tp)", "v(tn)", "v(bp)", "v(bn)", "i(vsup)", *nodes]
    # a ramp run's operating point is the unpowered circuit's, a settled run's the powered one's
    return transient("vco", name, body, stop_ns, save, lets)


def envelope(time, tank):
    """Fundamental amplitude of the tank in each of its periods, at the period's end."""
    _, ends, values, _ = measure.phasors(time, tank, tank)
    return ends, np.abs(values)


def largest(columns):
    return {group: max(float(np.max(np.abs(columns[f"{group}{k}"]))) for k in range(len(pairs)))
            for group, pairs in DEVICE_PAIRS.items()}


def settle(time, columns):
    """The settled figures of a run from the operating point, read from SETTLED_FROM_NS to its end."""
    result = {}
    start, stop = SETTLED_FROM_NS * 1e-9, time[-1]
    settled = time >= start
    ends, amplitude = envelope(time, columns["tank"])
    tail = amplitude[ends >= start]
    result["amp"] = float(np.median(tail)) if len(tail) else 0.0
    result["started"] = result["amp"] >= STARTED_V
    if result["started"]:
        result["f"] = measure.frequency(time, columns["tank"], start, stop)
        middle = (start + stop) / 2
        early = measure.frequency(time, columns["tank"], start, middle)
        late = measure.frequency(time, columns["tank"], middle, stop)
        result["drift"] = (late - early) / result["f"]
        if abs(result["drift"]) > STEADY:
            raise measure.MeasureError(f"the frequency moved {1e2 * result['drift']:.3g}% within the settled window")
    result["buf"] = float(np.max(np.abs(columns["buf"][settled]))) if np.any(settled) else 0.0
    result["se"] = float(max(np.ptp(columns["vtp"][settled]), np.ptp(columns["vtn"][settled])) / 2)
    result["vmax"] = largest(columns)
    result["power_mw"] = 1e3 * VDD * float(np.mean(columns["supply"][settled]))
    return result


def start_up(time, columns, amp):
    """Start-up of a run from the supply ramp to 90% of amp, the setting's settled amplitude."""
    result = {"vmax": largest(columns)}
    ends, amplitude = envelope(time, columns["tank"])
    threshold = max(0.9 * amp, STARTED_V)
    below = np.nonzero(amplitude < threshold)[0]
    held_from = ends[below[-1]] if len(below) else ends[0]
    result["startup_ns"] = 1e9 * held_from - RAMP_NS
    # growth time constant from the exponential part of the envelope, 2% to 30% of settled
    grow = (amplitude > 0.02 * amp) & (amplitude < 0.3 * amp) & (ends < held_from)
    if np.count_nonzero(grow) >= 4:
        slope = np.polyfit(ends[grow], np.log(amplitude[grow]), 1)[0]
        result["tau_ns"] = 1e9 / slope if slope > 0 else math.nan
    return result


def settled_run(name, band, vtune):
    time, columns = simulate(name, deck(band, vtune, 1, ramp=False), SETTLED_STOP_NS)
    try:
        return settle(time, columns)
    except measure.MeasureError as error:
        raise measure.MeasureError(f"{name}: {error}") from None


def ramp_run(name, band, vtune, noise_scale, amp):
    time, columns = simulate(name, deck(band, vtune, noise_scale, ramp=True), RAMP_STOP_NS)
    return start_up(time, columns, amp)


def main():
    ends = {"vlo": 0.1, "vhi": round(VDD - 0.1, 4)}
    runs, ramps = {}, {}
    for band in range(4):
        for end, vtune in ends.items():
            run = runs[(band, end)] = settled_run(f"b{band}_{end}", band, vtune)
            ramps[(band, end)] = ramp_run(f"b{band}_{end}_ramp", band, vtune, 1, run["amp"])
    started = {key: run for key, run in runs.items() if run["started"]}
    for (band, end), run in sorted(runs.items()):
        print(f"tank_b{band}_{end}_mv = {1e3 * run['amp']:.6g}")
        if run["started"]:
            print(f"f_b{band}_{end}_ghz = {run['f'] / 1e9:.6g}")
            print(f"startup_b{band}_{end}_ns = {ramps[(band, end)]['startup_ns']:.6g}")
    if len(started) == len(runs):
        low = {band: min(runs[(band, e)]["f"] for e in ends) / 1e9 for band in range(4)}
        high = {band: max(runs[(band, e)]["f"] for e in ends) / 1e9 for band in range(4)}
        order = sorted(range(4), key=lambda band: low[band])
        print(f"f_lo_ghz = {min(low.values()):.6g}")
        print(f"f_hi_ghz = {max(high.values()):.6g}")
        # adjacent bands in frequency order: the upper band's bottom must sit below the lower band's top
        gaps = [1e3 * (high[order[i]] - low[order[i + 1]]) for i in range(3)]
        print(f"overlap_mhz = {min(gaps):.6g}")
        print(f"f_drift_ppm = {1e6 * max(abs(run['drift']) for run in runs.values()):.6g}")
        print(f"startup_ns = {max(ramp['startup_ns'] for ramp in ramps.values()):.6g}")
    slowest = min(started, key=lambda key: started[key]["f"]) if started else (3, "vlo")
    loud = ramps[slowest]
    quiet = ramp_run("quiet", slowest[0], ends[slowest[1]], 0.1, runs[slowest]["amp"])
    print(f"startup_band = {slowest[0]}")
    if runs[slowest]["started"]:
        print(f"startup_noise1_ns = {loud['startup_ns']:.6g}")
        print(f"startup_quiet_ns = {quiet['startup_ns']:.6g}")
        print(f"startup_shift_ns = {quiet['startup_ns'] - loud['startup_ns']:.6g}")
        if not math.isnan(loud.get("tau_ns", math.nan)):
            print(f"growth_tau_ns = {loud['tau_ns']:.6g}")
            print(f"tau_ln10_ns = {loud['tau_ns'] * math.log(10):.6g}")
    print(f"tank_amp_min_mv = {1e3 * min(run['amp'] for run in runs.values()):.6g}")
    print(f"tank_amp_max_mv = {1e3 * max(run['amp'] for run in runs.values()):.6g}")
    print(f"tank_se_max_mv = {1e3 * max(run['se'] for run in runs.values()):.6g}")
    print(f"buf_diff_min_mv = {1e3 * min(run['buf'] for run in runs.values()):.6g}")
    both = [*runs.values(), *ramps.values()]
    for group in DEVICE_PAIRS:
        print(f"vmax_{group}_v = {max(run['vmax'][group] for run in both):.6g}")
    print(f"vmax_device_v = {max(max(run['vmax'].values()) for run in both):.6g}")
    level, drift = switch_level()
    print(f"vsw_v = {level:.6g}")
    print(f"vsw_drift_mv = {1e3 * drift:.6g}")
    if started:
        # the vco group with the held-off core, whose driver draws its bias
        print(f"power_mw = {max(run['power_mw'] for run in started.values()):.6g}")


if __name__ == "__main__":
    try:
        main()
    except measure.MeasureError as error:
        sys.exit(f"vco: {error}")
