"""Period-by-period demodulation of the transmitter output against the tank.

Every tx figure and the model's figures come from this one definition.
"""

import math

import numpy as np

LEAK_GUARD_NS = 1.0
RESIDUE_SPAN_NS = 1.0
PHASE_SPAN_NS = 0.5
EDGE_SPAN_NS = 1.0
POINTS_PER_PERIOD = 128
FLOOR = 1e-12


class MeasureError(Exception):
    pass


def load_wrdata(path, names):
    """Columns of an ngspice wrdata file (wr_singlescale, wr_vecnames) by vector name."""
    try:
        with open(path) as handle:
            header = handle.readline().split()
            rows = np.loadtxt(handle, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasureError(f"{path}: {error}") from None
    if not header or rows.size == 0:
        raise MeasureError(f"{path}: no data")
    if rows.shape[1] != len(header):
        raise MeasureError(f"{path}: {len(header)} names but {rows.shape[1]} columns")
    if not np.all(np.isfinite(rows)):
        raise MeasureError(f"{path}: a value is not a number")
    columns = {name.lower(): rows[:, index] for index, name in enumerate(header)}
    missing = [name for name in names if name.lower() not in columns]
    if missing:
        raise MeasureError(f"{path}: no vector {', '.join(missing)}")
    time = columns[header[0].lower()]
    if np.any(np.diff(time) < 0):
        raise MeasureError(f"{path}: time goes back")
    # a record can hold one time more than once (seen at slow_hot at a clock breakpoint); keep the first
    keep = np.concatenate([[True], np.diff(time) > 0])
    return time[keep], {name: columns[name.lower()][keep] for name in names}


def crossings(time, value, level, rising=True):
    """Interpolated times where value crosses level in one direction."""
    above = value > level
    index = np.nonzero(above[1:] & ~above[:-1] if rising else ~above[1:] & above[:-1])[0]
    share = (level - value[index]) / (value[index + 1] - value[index])
    return time[index] + share * (time[index + 1] - time[index])


def _running_integral(time, value):
    return np.concatenate([[0.0], np.cumsum(np.diff(time) * 0.5 * (value[1:] + value[:-1]))])


def phasors(time, tank, out, baseband=True):
    """One phasor of out for each tank period, between rising zero crossings of the tank, and each
    period's mean.

    With baseband, the output's running mean over one period, centred on each point, is taken off before
    demodulating, so that a decay or step under the carrier (the output coupling's recovery after a
    pulse) reads as no carrier; so a period's phasor also looks half a period past each of its ends.
    Without, the phasor is the plain one-period Fourier integral, which reads such a slope as carrier.
    Periods closer than half a period to either end of the record are dropped."""
    starts = crossings(time, tank, 0.0)
    if len(starts) < 3:
        raise MeasureError("the tank has fewer than three periods: it did not oscillate")
    period = np.diff(starts)
    keep = (starts[:-1] - period / 2 >= time[0]) & (starts[1:] + period / 2 <= time[-1])
    begin, period = starts[:-1][keep], period[keep]
    if len(begin) < 2:
        raise MeasureError("the tank has fewer than two whole periods inside the record")
    steps = np.arange(POINTS_PER_PERIOD + 1) / POINTS_PER_PERIOD
    grid = begin[:, None] + period[:, None] * steps[None, :]
    integral = _running_integral(time, out)
    means = (np.interp(begin + period, time, integral) - np.interp(begin, time, integral)) / period
    samples = np.interp(grid, time, out)
    if baseband:
        half = period[:, None] / 2
        samples = samples - (np.interp(grid + half, time, integral) - np.interp(grid - half, time, integral)) / (2 * half)
    trapezoid = np.full(len(steps), 1.0 / POINTS_PER_PERIOD)
    trapezoid[[0, -1]] *= 0.5
    values = 2.0 * samples @ (trapezoid * np.exp(-2j * np.pi * steps))
    return begin, begin + period, values, means


def running_mean(time, tank, out):
    """The output's centred running mean over one tank period, at every time point: its baseband alone.
    Fed back through phasors, it gives the measure's own floor for that baseband."""
    starts = crossings(time, tank, 0.0)
    if len(starts) < 3:
        raise MeasureError("the tank has fewer than three periods: it did not oscillate")
    half = 0.5 * np.interp(time, 0.5 * (starts[1:] + starts[:-1]), np.diff(starts))
    integral = _running_integral(time, out)
    return (np.interp(time + half, time, integral) - np.interp(time - half, time, integral)) / (2 * half)


def gate_edges(time, gate, vdd):
    """Rises at 10% of vdd and falls at vdd/2 of the active gate, paired into pulses."""
    rises = crossings(time, gate, 0.1 * vdd, rising=True)
    falls = crossings(time, gate, 0.5 * vdd, rising=False)
    pulses = []
    for rise in rises:
        later = falls[falls > rise]
        if len(later):
            pulses.append((rise, later[0]))
    return pulses


def _level_db(ratio):
    return 20.0 * math.log10(max(ratio, FLOOR))


def _half_width(mid, magnitude, peak, start, stop):
    """Width where the interpolated magnitude first and last crosses half the peak."""
    inside = (mid >= start) & (mid <= stop)
    x, y = mid[inside], magnitude[inside]
    above = np.nonzero(y >= peak / 2)[0]
    if len(above) == 0 or above[0] == 0 or above[-1] == len(y) - 1:
        raise MeasureError("a pulse envelope does not cross half its peak inside its slot")
    first, last = above[0], above[-1]
    t_on = x[first - 1] + (peak / 2 - y[first - 1]) / (y[first] - y[first - 1]) * (x[first] - x[first - 1])
    t_off = x[last] + (peak / 2 - y[last]) / (y[last + 1] - y[last]) * (x[last + 1] - x[last])
    return t_off - t_on, 0.5 * (t_on + t_off)


def pulses(time, tank, out, gate, vdd, slot_ns, ab=None):
    """Per pulse: peak, leakage ratio, width, phase, the baseband at its edges, and the periods' phasors.
    With ab (the quad's output a - b), each pulse also gets its output's phase against ab.
    leak_window is the ratio read by the plain one-period phasor, which also counts the baseband's slope."""
    begin, end, values, means = phasors(time, tank, out)
    _, _, plain, _ = phasors(time, tank, out, baseband=False)
    _, _, floor, _ = phasors(time, tank, running_mean(time, tank, out))
    if ab is not None:
        _, _, across, _ = phasors(time, tank, ab)
    mid = 0.5 * (begin + end)
    magnitude = np.abs(values)
    edges = gate_edges(time, gate, vdd)
    if not edges:
        raise MeasureError("the gate never pulsed")
    slot = slot_ns * 1e-9
    edge_span = EDGE_SPAN_NS * 1e-9
    found = []
    for k, (rise, fall) in enumerate(edges):
        next_rise = edges[k + 1][0] if k + 1 < len(edges) else rise + slot
        next_rise = min(next_rise, rise + slot)
        guard = fall + LEAK_GUARD_NS * 1e-9
        if next_rise > end[-1] or guard >= next_rise or rise - slot / 8 < begin[0]:
            raise MeasureError(f"pulse {k + 1}: its leakage window lies outside the record")
        on = (mid >= rise) & (mid <= guard)
        # the running mean of the last period may not reach the next pulse
        off = (begin >= guard) & (end + 0.5 * (end - begin) <= next_rise)
        if not on.any() or not off.any():
            raise MeasureError(f"pulse {k + 1}: no whole tank period in its window")
        peak = magnitude[on].max()
        width, centre = _half_width(mid, magnitude, peak, rise - 0.5 * slot / 8, guard)
        central = np.abs(mid - centre) <= 0.5 * PHASE_SPAN_NS * 1e-9
        phase = math.degrees(np.angle(values[central].sum())) % 360.0
        # the turn-off tail at the window's start, and the steady residue over its last ns
        tail = magnitude[off][0] / peak
        residue = magnitude[off & (begin >= next_rise - RESIDUE_SPAN_NS * 1e-9)].max(initial=0.0) / peak
        window = np.abs(plain[off]).max() / np.abs(plain[on]).max()
        inner = off & (end + (end - begin) <= next_rise)
        below = np.abs(floor[inner]).max(initial=0.0) / peak
        # baseband at each edge: the largest mean of the periods wholly within 1 ns after it
        at_rise = np.abs(means[(begin >= rise) & (end <= rise + edge_span)]).max(initial=0.0)
        at_fall = np.abs(means[(begin >= fall) & (end <= fall + edge_span)]).max(initial=0.0)
        pulse = {"rise": rise, "fall": fall, "peak": peak, "leak": magnitude[off].max() / peak,
                 "tail": tail, "residue": residue, "window": window, "floor": below, "baseband_rise": at_rise,
                 "baseband_fall": at_fall, "width": width, "centre": centre, "phase": phase}
        if ab is not None:
            pulse["against_ab"] = math.degrees(np.angle(values[central].sum() / across[central].sum())) % 360.0
        found.append(pulse)
    return found, (mid, magnitude)


def circular_mean(degrees):
    if len(degrees) == 0:
        raise MeasureError("no pulse of one sign")
    return math.degrees(np.angle(np.exp(1j * np.radians(degrees)).sum())) % 360.0


def _apart(a, b):
    return abs((a - b + 180.0) % 360.0 - 180.0)


def figures(time, tank, out, gate, q, ab, vdd, slot_ns, first_slot, bits, sign_deg):
    """The tx figures of one record.

    first_slot is the time of the first expected pulse's clock edge; bits are the expected signs, one a slot.
    A 1 is sent where q is high, so that (mp - mn) follows (a - b); its output phase against (a - b) of the
    same periods must lie within 90 deg of sign_deg (the driver's inversion and delay), a 0's within 90 deg
    of the opposite. So an output inverted anywhere after the quad reads as wrong-signed.
    """
    found, (mid, magnitude) = pulses(time, tank, out, gate, vdd, slot_ns, ab)
    slot = slot_ns * 1e-9
    expected = {k: bit for k, bit in enumerate(bits)}
    owned, stray = {}, 0
    for pulse in found:
        index = math.floor((pulse["rise"] - first_slot) / slot + 0.5)
        if index in expected and index not in owned:
            owned[index] = pulse
        else:
            stray += 1
    if not owned:
        raise MeasureError("no pulse in an expected slot")
    median = float(np.median([pulse["peak"] for pulse in owned.values()]))
    for index, pulse in owned.items():
        pulse["q"] = int(np.interp(pulse["centre"], time, q) > vdd / 2)
        pulse["bit"] = expected[index]
    ones = [pulse["phase"] for pulse in owned.values() if pulse["bit"] == 1]
    zeros = [pulse["phase"] for pulse in owned.values() if pulse["bit"] == 0]
    mean_one, mean_zero = circular_mean(ones), circular_mean(zeros)
    good = 0
    for pulse in owned.values():
        pulse["sign_error"] = _apart(pulse["against_ab"], sign_deg + (0.0 if pulse["bit"] else 180.0))
        present = pulse["peak"] > median / 2
        signed = pulse["q"] == pulse["bit"] and pulse["sign_error"] < 90.0
        centred = _apart(pulse["phase"], mean_one if pulse["bit"] else mean_zero) < 90.0
        good += present and signed and centred
    ordered = [owned[index] for index in sorted(owned)]
    peaks = [pulse["peak"] for pulse in ordered]
    amp_one = np.mean([p["peak"] for p in ordered if p["bit"] == 1])
    amp_zero = np.mean([p["peak"] for p in ordered if p["bit"] == 0])
    flips = [p["leak"] for k, p in enumerate(ordered[:-1]) if ordered[k + 1]["bit"] != p["bit"]]
    stays = [p["leak"] for k, p in enumerate(ordered[:-1]) if ordered[k + 1]["bit"] == p["bit"]]
    result = {
        "leak_dbc": _level_db(max(p["leak"] for p in ordered)),
        "leak_tail_dbc": _level_db(max(p["tail"] for p in ordered)),
        "leak_residue_dbc": _level_db(max(p["residue"] for p in ordered)),
        "leak_window_dbc": _level_db(max(p["window"] for p in ordered)),
        "leak_floor_dbc": _level_db(max(p["floor"] for p in ordered)),
        "baseband_rise_mv": 1e3 * max(p["baseband_rise"] for p in ordered),
        "baseband_fall_mv": 1e3 * max(p["baseband_fall"] for p in ordered),
        "baseband_rise_ratio": max(p["baseband_rise"] / p["peak"] for p in ordered),
        "baseband_fall_ratio": max(p["baseband_fall"] / p["peak"] for p in ordered),
        "amp_lo_mv": 1e3 * min(peaks),
        "amp_hi_mv": 1e3 * max(peaks),
        "width_lo_ns": 1e9 * min(p["width"] for p in ordered),
        "width_hi_ns": 1e9 * max(p["width"] for p in ordered),
        "phase_deg": (mean_one - mean_zero) % 360.0,
        "imbal_db": abs(_level_db(amp_one / amp_zero)),
        "bits_ok": good - stray,
        "sign_error_deg": max(p["sign_error"] for p in ordered),
    }
    if flips:
        result["leak_flip_dbc"] = _level_db(max(flips))
    if stays:
        result["leak_noflip_dbc"] = _level_db(max(stays))
    return result


def envelope_widths(time, tank, out, gate, vdd, slot_ns):
    """Widths (ns) of every pulse, for the trim search."""
    found, _ = pulses(time, tank, out, gate, vdd, slot_ns)
    return [1e9 * pulse["width"] for pulse in found], [pulse["rise"] for pulse in found]


def frequency(time, tank, start, stop):
    """Mean tank frequency (Hz) between start and stop, from rising zero crossings."""
    edges = crossings(time, tank, 0.0)
    edges = edges[(edges >= start) & (edges <= stop)]
    if len(edges) < 3:
        raise MeasureError("fewer than three tank periods in the window")
    return (len(edges) - 1) / (edges[-1] - edges[0])


def window_mean(time, value, start, stop):
    """Time average of value from start to stop (s), by the trapezoid rule over the points inside."""
    keep = (time >= start) & (time <= stop)
    if np.count_nonzero(keep) < 2:
        raise MeasureError(f"fewer than two points from {start:.3g} s to {stop:.3g} s")
    return float(np.trapezoid(value[keep], time[keep]) / (time[keep][-1] - time[keep][0]))


def settled_share(time, tank, start, stop):
    """The tank's smallest period amplitude from start to stop (s), as a share of its median after stop."""
    begin, _, values, _ = phasors(time, tank, tank)
    amplitude = np.abs(values)
    early = amplitude[(begin >= start) & (begin < stop)]
    late = amplitude[begin >= stop]
    if len(early) == 0 or len(late) == 0:
        raise MeasureError("no whole tank period on one side of the settling check")
    return float(early.min() / np.median(late))
