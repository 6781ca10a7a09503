import json
import math
import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import measure  # noqa: E402

CASES = json.loads((ROOT / "tests/cases/measure.json").read_text())
RECORD = CASES["record"]


def synthetic(bits, tone_dbc=None, tone_phase_deg=0.0, held=None, tau_ns=0.5, peaks=None, flip_q=None, lag_deg=0.0,
              amplitude=None, widths=None, outer=None):
    """A gated carrier with trapezoid edges, one pulse a slot after an idle slot, on an uneven time grid.
    The quad's output a - b is the gated carrier at sign_deg from a 1's output; lag_deg delays the output.
    widths are the gates' widths (ns) a pulse; outer = (ns, deg) turns a 1's carrier by deg, a 0's by -deg,
    farther than ns from its pulse's centre."""
    f = RECORD["carrier_ghz"] * 1e9
    slot = RECORD["slot_ns"] * 1e-9
    delay, edge = RECORD["gate_delay_ns"] * 1e-9, RECORD["edge_ps"] * 1e-12
    vdd, amplitude = RECORD["vdd"], amplitude or RECORD["amplitude_v"]
    stop = (len(bits) + 2) * slot
    rng = np.random.default_rng(7)
    steps = RECORD["step_ps"] * 1e-12 * rng.uniform(0.6, 1.0, int(stop / (RECORD["step_ps"] * 0.6e-12)) + 10)
    time = np.concatenate([[0.0], np.cumsum(steps)])
    time = time[time <= stop]
    tank = np.sin(2 * np.pi * f * time)
    out = np.zeros_like(time)
    gate = np.zeros_like(time)
    q = np.zeros_like(time)
    ab = np.zeros_like(time)
    lag = math.radians(lag_deg)
    anchor = math.radians(RECORD["sign_deg"])
    held = held or {}
    for k, bit in enumerate(bits):
        start = (k + 1) * slot + delay
        width = (widths[k] if widths else RECORD["gate_width_ns"]) * 1e-9
        ramp = np.clip((time - start + edge / 2) / edge, 0, 1) * np.clip((start + width + edge / 2 - time) / edge, 0, 1)
        gate += vdd * ramp
        peak = peaks[k] if peaks else amplitude
        sign = 1.0 if bit else -1.0
        turn = 0.0
        if outer:
            turn = sign * math.radians(outer[1]) * (np.abs(time - start - width / 2) > outer[0] * 1e-9)
        out += sign * peak * ramp * np.sin(2 * np.pi * f * time - lag + turn)
        ab += RECORD["ab_v"] * ramp * np.sin(2 * np.pi * f * time - anchor)
        level = bit if flip_q is None or k != flip_q else 1 - bit
        q += vdd * level * ((time >= (k + 1) * slot - 0.3 * slot) & (time < (k + 2) * slot - 0.3 * slot))
        if k in held:
            fall = start + width
            after = time >= fall
            out[after] += held[k] * peak * np.exp(-(time[after] - fall) / (tau_ns * 1e-9))
    if tone_dbc is not None:
        out += amplitude * 10 ** (tone_dbc / 20) * np.sin(2 * np.pi * f * time + math.radians(tone_phase_deg))
    return time, tank, out, gate, q, ab


def run(record, bits):
    time, tank, out, gate, q, ab = record
    return measure.figures(time, tank, out, gate, q, ab, RECORD["vdd"], RECORD["slot_ns"], RECORD["slot_ns"] * 1e-9,
                           bits, RECORD["sign_deg"])


def held_step_dbc(share, tau_ns, pulse):
    """The first whole tank period after the guard, for a step held at the fall and decaying."""
    f = RECORD["carrier_ghz"] * 1e9
    period, tau = 1 / f, tau_ns * 1e-9
    fall = (pulse + 1) * RECORD["slot_ns"] * 1e-9 + (RECORD["gate_delay_ns"] + RECORD["gate_width_ns"]) * 1e-9
    start = math.ceil((fall + measure.LEAK_GUARD_NS * 1e-9) * f) / f
    level = share * math.exp(-(start - fall) / tau)
    ratio = 2 / period * level * abs((1 - math.exp(-period / tau)) / complex(1 / tau, 2 * math.pi / period))
    return 20 * math.log10(ratio)


def first_period_mean(tau_ns, pulse):
    """Mean over the first whole tank period after the fall of a unit step there, decaying."""
    f = RECORD["carrier_ghz"] * 1e9
    period, tau = 1 / f, tau_ns * 1e-9
    fall = (pulse + 1) * RECORD["slot_ns"] * 1e-9 + (RECORD["gate_delay_ns"] + RECORD["gate_width_ns"]) * 1e-9
    start = math.ceil(fall * f) / f
    return math.exp(-(start - fall) / tau) * tau / period * (1 - math.exp(-period / tau))


def test_steady_tone_reads_its_level():
    case = CASES["steady_tone"]
    result = run(synthetic(case["bits"], case["tone_dbc"], case["tone_phase_deg"]), case["bits"])
    assert abs(result["leak_dbc"] - case["expect_leak_dbc"]) <= case["tolerance_db"]
    assert abs(result["leak_tail_dbc"] - case["expect_leak_dbc"]) <= case["tolerance_db"]
    assert abs(result["leak_residue_dbc"] - case["expect_leak_dbc"]) <= case["tolerance_db"]
    assert result["bits_ok"] == 16


def test_no_tone_reads_below_floor():
    case = CASES["no_tone"]
    result = run(synthetic(case["bits"]), case["bits"])
    assert result["leak_dbc"] <= case["expect_leak_max_dbc"]
    assert result["bits_ok"] == 16
    assert abs(result["phase_deg"] - 180.0) < 1.0
    assert abs(result["amp_lo_mv"] - 1e3 * RECORD["amplitude_v"]) < 0.3
    assert result["imbal_db"] < 0.05


def test_width_of_a_known_pulse():
    case = CASES["no_tone"]
    result = run(synthetic(case["bits"]), case["bits"])
    # a trapezoid's envelope, averaged over each tank period, crosses half its peak at the 50% points
    assert abs(result["width_lo_ns"] - RECORD["gate_width_ns"]) < 0.03
    assert abs(result["width_hi_ns"] - RECORD["gate_width_ns"]) < 0.03


def test_held_step_reads_its_computed_value_in_the_window_reading():
    case = CASES["held_step"]
    pulse = case["held_pulse"]
    result = run(synthetic(case["bits"], held={pulse: case["held_share"]}, tau_ns=case["tau_ns"]), case["bits"])
    expect = held_step_dbc(case["held_share"], case["tau_ns"], pulse)
    assert abs(result["leak_window_dbc"] - expect) <= case["tolerance_db"]
    # the carrier reading sees no carrier in it
    assert result["leak_dbc"] <= CASES["baseband_decay"]["expect_leak_max_dbc"]
    assert result["leak_residue_dbc"] <= CASES["no_tone"]["expect_leak_max_dbc"]


@pytest.mark.parametrize("order", [0, 1])
def test_worst_pulse_in_both_orders(order):
    case = CASES["worst_in_both_orders"]
    shares = case["held_shares"][::-1] if order else case["held_shares"]
    peaks = case["peaks_v"][::-1] if order else case["peaks_v"]
    result = run(synthetic(case["bits"], held=dict(enumerate(shares)), tau_ns=case["tau_ns"], peaks=peaks), case["bits"])
    worst = max(shares)
    expect = held_step_dbc(worst, case["tau_ns"], shares.index(worst))
    assert abs(result["leak_window_dbc"] - expect) <= 0.2
    assert abs(result["amp_lo_mv"] - 1e3 * min(peaks)) < 0.2
    assert abs(result["amp_hi_mv"] - 1e3 * max(peaks)) < 0.2
    # the decay's mean over the first whole period after the fall, as a share of that pulse's peak
    index = shares.index(worst)
    assert result["baseband_fall_ratio"] == pytest.approx(worst * first_period_mean(case["tau_ns"], index), rel=0.01)


def decay_case(tau_ns, tone_dbc=None):
    case = CASES["baseband_decay"]
    share = case["decay_v"] / case["amplitude_v"]
    held = {k: share * (1 if bit else -1) for k, bit in enumerate(case["bits"])}
    record = synthetic(case["bits"], tone_dbc, case["tone_phase_deg"], held=held, tau_ns=tau_ns,
                       amplitude=case["amplitude_v"])
    return run(record, case["bits"])


@pytest.mark.parametrize("tau_ns", CASES["baseband_decay"]["taus_ns"])
def test_decay_after_the_fall_reads_no_carrier(tau_ns):
    case = CASES["baseband_decay"]
    result = decay_case(tau_ns)
    assert result["leak_dbc"] <= case["expect_leak_max_dbc"]
    # what is left of the decay is the measure's floor for that baseband, which it prints
    assert abs(result["leak_floor_dbc"] - result["leak_dbc"]) < 1.0
    # the plain one-period phasor reads the decay's slope
    assert result["leak_window_dbc"] > -60
    assert result["bits_ok"] == len(case["bits"])
    first = case["decay_v"] * first_period_mean(tau_ns, 0)
    assert result["baseband_fall_mv"] == pytest.approx(1e3 * first, rel=0.01)
    assert result["baseband_fall_ratio"] == pytest.approx(first / case["amplitude_v"], rel=0.01)
    # a trapezoid's carrier has little mean over its whole periods
    assert result["baseband_rise_mv"] < 0.05 * 1e3 * first


@pytest.mark.parametrize("tau_ns", CASES["baseband_decay"]["taus_ns"])
def test_tone_on_a_decay_reads_its_level(tau_ns):
    case = CASES["baseband_decay"]
    result = decay_case(tau_ns, case["tone_dbc"])
    assert abs(result["leak_dbc"] - case["tone_dbc"]) <= case["tolerance_db"]
    assert abs(result["leak_tail_dbc"] - case["tone_dbc"]) <= case["tolerance_db"]
    assert result["leak_floor_dbc"] < case["tone_dbc"] - 30


def test_tone_at_twice_its_level_reads_six_db_more():
    case = CASES["baseband_decay"]
    result = decay_case(1.0, case["tone_dbc"] + 20 * math.log10(2))
    assert abs(result["leak_dbc"] - case["tone_dbc"] - 6.02) <= 0.3


def test_wrong_sign_at_the_modulator_is_not_ok():
    case = CASES["no_tone"]
    result = run(synthetic(case["bits"], flip_q=5), case["bits"])
    assert result["bits_ok"] == 15


def test_inverted_output_reads_no_bit():
    # every pulse keeps its sign's mean, so phase_deg, a difference, still reads 180; the sign against
    # a - b of the same periods is wrong in each
    case = CASES["no_tone"]
    time, tank, out, gate, q, ab = synthetic(case["bits"])
    result = run((time, tank, -out, gate, q, ab), case["bits"])
    assert result["bits_ok"] == 0
    assert abs(result["sign_error_deg"] - 180.0) < 1.0
    assert abs(result["phase_deg"] - 180.0) < 1.0


def test_output_lag_against_the_quad_reads_its_value():
    case = CASES["no_tone"]
    for lag in (case["lag_deg"], -case["lag_deg"]):
        result = run(synthetic(case["bits"], lag_deg=lag), case["bits"])
        assert abs(result["sign_error_deg"] - abs(lag)) < 1.0
        assert result["bits_ok"] == 16


def test_lag_past_a_quarter_turn_is_not_ok():
    case = CASES["no_tone"]
    result = run(synthetic(case["bits"], lag_deg=100.0), case["bits"])
    assert result["bits_ok"] == 0


def test_missing_pulse_and_stray_pulse_count_against():
    bits = CASES["no_tone"]["bits"]
    time, tank, out, gate, q, ab = synthetic(bits)
    result = measure.figures(time, tank, out, gate, q, ab, RECORD["vdd"], RECORD["slot_ns"], 2 * RECORD["slot_ns"] * 1e-9,
                             bits, RECORD["sign_deg"])
    assert result["bits_ok"] < 16


def test_flat_tank_fails():
    case = CASES["no_tone"]
    time, tank, out, gate, q, ab = synthetic(case["bits"])
    with pytest.raises(measure.MeasureError):
        run((time, np.zeros_like(tank), out, gate, q, ab), case["bits"])


def test_no_gate_fails():
    case = CASES["no_tone"]
    time, tank, out, gate, q, ab = synthetic(case["bits"])
    with pytest.raises(measure.MeasureError):
        run((time, tank, out, np.zeros_like(gate), q, ab), case["bits"])


def test_garbled_file_fails():
    with pytest.raises(measure.MeasureError):
        measure.load_wrdata(ROOT / "tests/cases/garbled.txt", ["tank", "out", "gate", "q"])


def test_missing_vector_fails():
    with pytest.raises(measure.MeasureError):
        measure.load_wrdata(ROOT / "tests/cases/missing_q.txt", ["tank", "out", "gate", "q"])


def test_absent_file_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.load_wrdata(tmp_path / "none.txt", ["tank"])


def test_file_round_trip(tmp_path):
    case = CASES["steady_tone"]
    record = synthetic(case["bits"], case["tone_dbc"], case["tone_phase_deg"])
    path = tmp_path / "record.txt"
    np.savetxt(path, np.column_stack(record), header="time tank out gate q ab", comments="")
    time, columns = measure.load_wrdata(path, ["tank", "out", "gate", "q", "ab"])
    result = run((time, columns["tank"], columns["out"], columns["gate"], columns["q"], columns["ab"]), case["bits"])
    assert abs(result["leak_dbc"] - case["expect_leak_dbc"]) <= case["tolerance_db"]


def test_window_mean_of_a_ramp_on_an_uneven_grid():
    time = np.sort(np.random.default_rng(3).uniform(0, 1e-6, 4000))
    value = 2.0 * time / 1e-6
    assert measure.window_mean(time, value, 0.5e-6, 1e-6) == pytest.approx(1.5, abs=2e-3)
    assert measure.window_mean(time, value, 0.0, 0.5e-6) == pytest.approx(0.5, abs=2e-3)


def test_window_mean_with_no_points_fails():
    time = np.linspace(0, 1e-6, 11)
    with pytest.raises(measure.MeasureError):
        measure.window_mean(time, time, 2e-6, 3e-6)


def test_settled_share_of_a_growing_and_a_steady_tank():
    f = RECORD["carrier_ghz"] * 1e9
    time = np.linspace(0, 40e-9, 40001)
    steady = np.sin(2 * np.pi * f * time)
    growing = steady * np.minimum(1.0, np.exp((time - 20e-9) / 2e-9))
    assert abs(measure.settled_share(time, steady, 10e-9, 20e-9) - 1.0) < 0.01
    # at 10 ns the growing tank is at exp(-5) of its end amplitude
    assert abs(measure.settled_share(time, growing, 10e-9, 20e-9) - math.exp(-5)) < 0.002


def test_settled_share_needs_periods_on_both_sides():
    time = np.linspace(0, 10e-9, 10001)
    with pytest.raises(measure.MeasureError):
        measure.settled_share(time, np.sin(2 * np.pi * 7.7e9 * time), 2e-9, 20e-9)


def test_burst_just_before_the_next_rise_reads_in_the_window_reading():
    # the carrier reading's last period ends half a period before the next rise, as its running mean
    # looks that far; the plain reading keeps the window's old end and sees a burst there
    case = CASES["no_tone"]
    time, tank, out, gate, q, ab = synthetic(case["bits"])
    f = RECORD["carrier_ghz"] * 1e9
    slot = RECORD["slot_ns"] * 1e-9
    rise = 3 * slot + RECORD["gate_delay_ns"] * 1e-9 - 0.4 * RECORD["edge_ps"] * 1e-12
    burst = (time >= rise - 0.25e-9) & (time < rise)
    out = out + burst * RECORD["amplitude_v"] * 10 ** (-40 / 20) * np.sin(2 * np.pi * f * time)
    result = run((time, tank, out, gate, q, ab), case["bits"])
    assert result["leak_window_dbc"] > -46
    assert result["leak_dbc"] < result["leak_window_dbc"]


def gate_times(k, widths=None):
    """Pulse k's gate rise at 10% of vdd, its fall at vdd/2 and the next pulse's rise (s)."""
    slot, edge = RECORD["slot_ns"] * 1e-9, RECORD["edge_ps"] * 1e-12
    start = (k + 1) * slot + RECORD["gate_delay_ns"] * 1e-9
    width = (widths[k] if widths else RECORD["gate_width_ns"]) * 1e-9
    rise = start - 0.4 * edge
    return rise, start + width, rise + slot


def tone_burst(time, start, stop, volts, ramp_ns):
    """A carrier tone flat from start to stop (s), with raised-cosine ramps of ramp_ns outside them."""
    ramp = ramp_ns * 1e-9
    up = np.clip((time - start + ramp) / ramp, 0, 1)
    down = np.clip((stop + ramp - time) / ramp, 0, 1)
    envelope = (0.5 - 0.5 * np.cos(np.pi * up)) * (0.5 - 0.5 * np.cos(np.pi * down))
    return volts * envelope * np.sin(2 * np.pi * RECORD["carrier_ghz"] * 1e9 * time + 0.7)


def with_bursts(bits, bursts, ramp_ns):
    """The plain record, plus per pulse (from, to, dBc) tone bursts, times (s) from that pulse's edges."""
    time, tank, out, gate, q, ab = synthetic(bits)
    for start, stop, dbc in bursts:
        out = out + tone_burst(time, start, stop, RECORD["amplitude_v"] * 10 ** (dbc / 20), ramp_ns)
    return run((time, tank, out, gate, q, ab), bits)


def ordered(values, order):
    return values[::-1] if order else values


@pytest.mark.parametrize("order", [0, 1])
def test_tone_bursts_read_the_worst_pulse_in_both_orders(order):
    # a burst mid-window, unequal a pulse, larger first then larger last
    case = CASES["tone_bursts"]
    bursts = []
    for k, dbc in enumerate(ordered(case["levels_dbc"], order)):
        _, fall, _ = gate_times(k)
        bursts.append((fall + case["flat_from_fall_ns"][0] * 1e-9, fall + case["flat_from_fall_ns"][1] * 1e-9, dbc))
    result = with_bursts(case["bits"], bursts, case["ramp_ns"])
    assert abs(result["leak_dbc"] - max(case["levels_dbc"])) <= case["tolerance_db"]
    # neither the window's first period nor its last ns holds a burst
    assert result["leak_tail_dbc"] < case["clean_below_dbc"]
    assert result["leak_residue_dbc"] < case["clean_below_dbc"]
    assert result["bits_ok"] == 2


@pytest.mark.parametrize("order", [0, 1])
def test_tail_reads_the_worst_pulse_in_both_orders(order):
    # a burst over the window's first period, unequal a pulse
    case = CASES["tail_bursts"]
    bursts = []
    for k, dbc in enumerate(ordered(case["levels_dbc"], order)):
        _, fall, _ = gate_times(k)
        bursts.append((fall + case["flat_from_fall_ns"][0] * 1e-9, fall + case["flat_from_fall_ns"][1] * 1e-9, dbc))
    result = with_bursts(case["bits"], bursts, case["ramp_ns"])
    assert abs(result["leak_tail_dbc"] - max(case["levels_dbc"])) <= case["tolerance_db"]
    assert abs(result["leak_dbc"] - max(case["levels_dbc"])) <= case["tolerance_db"]
    assert result["amp_lo_mv"] == pytest.approx(1e3 * RECORD["amplitude_v"], abs=0.2)


@pytest.mark.parametrize("order", [0, 1])
def test_residue_reads_the_last_ns_in_both_orders(order):
    # per pulse a burst inside the window's last 1.0 ns and a larger one ending before it
    case = CASES["residue_bursts"]
    late, early = ordered(case["late_dbc"], order), ordered(case["early_dbc"], order)
    bursts = []
    for k in range(2):
        _, _, next_rise = gate_times(k)
        span = case["late_before_rise_ns"]
        bursts.append((next_rise - span[0] * 1e-9, next_rise - span[1] * 1e-9, late[k]))
        span = case["early_before_rise_ns"]
        bursts.append((next_rise - span[0] * 1e-9, next_rise - span[1] * 1e-9, early[k]))
    result = with_bursts(case["bits"], bursts, case["ramp_ns"])
    assert abs(result["leak_residue_dbc"] - max(case["late_dbc"])) <= case["tolerance_db"]
    assert abs(result["leak_dbc"] - max(case["early_dbc"])) <= case["tolerance_db"]


@pytest.mark.parametrize("order", [0, 1])
def test_widths_in_both_orders(order):
    # the envelope is read a tank period at a time, so a width is good to about a quarter period
    case = CASES["unequal_widths"]
    widths = ordered(case["widths_ns"], order)
    result = run(synthetic(case["bits"], widths=widths), case["bits"])
    assert abs(result["width_lo_ns"] - min(widths)) < case["tolerance_ns"]
    assert abs(result["width_hi_ns"] - max(widths)) < case["tolerance_ns"]


def first_period_after(start, tau_ns):
    """Mean over the first whole tank period from start (s) of a unit step there, decaying."""
    f = RECORD["carrier_ghz"] * 1e9
    period, tau = 1 / f, tau_ns * 1e-9
    begin = math.ceil(start * f) / f
    return math.exp(-(begin - start) / tau) * tau / period * (1 - math.exp(-period / tau))


@pytest.mark.parametrize("order", [0, 1])
def test_baseband_step_at_the_rise_in_both_orders(order):
    # a step from the gate's 10% rise, decaying; its mean over the first whole tank period after the rise
    case = CASES["rise_step"]
    steps = ordered(case["steps_v"], order)
    time, tank, out, gate, q, ab = synthetic(case["bits"])
    expect = 0.0
    for k, step in enumerate(steps):
        rise, _, _ = gate_times(k)
        after = time >= rise
        out[after] += step * np.exp(-(time[after] - rise) / (case["tau_ns"] * 1e-9))
        expect = max(expect, step * first_period_after(rise, case["tau_ns"]))
    result = run((time, tank, out, gate, q, ab), case["bits"])
    assert result["baseband_rise_mv"] == pytest.approx(1e3 * expect, rel=case["rel"])
    assert result["baseband_rise_ratio"] == pytest.approx(expect / RECORD["amplitude_v"], rel=case["rel"])


def test_phase_reads_the_central_half_ns():
    # each carrier turned 90 deg farther than 0.4 ns from its pulse's centre, a 1's one way and a 0's the
    # other: the central 0.5 ns read 180 deg apart, as their periods and the running mean about them
    # reach 0.38 ns from it; over the central 1.0 ns they would read 202 deg
    case = CASES["outer_phase"]
    result = run(synthetic(case["bits"], outer=(case["outer_ns"], case["turn_deg"])), case["bits"])
    assert abs(result["phase_deg"] - 180.0) < case["tolerance_deg"]
    assert result["sign_error_deg"] < case["tolerance_deg"]
    assert result["bits_ok"] == len(case["bits"])
