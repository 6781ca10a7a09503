"""Known answers for the core bench's nutmeg measurement.

The measurement is benches/core.sp's own text, from its line "* measure: begin" to "* measure: end",
put into tests/cases/core_measure.sp: two pulses of a behavioural signal; tones and decay in both orders.
"tones": unequal pulses, inputs, tone bursts in the gated-off windows and baseband steps at the edges;
"decay": a baseband decay from each fall alone, whose removal leaves a known carrier and floor;
"turn": each carrier turned 90 deg, a 1's one way and a 0's the other, outside its central 0.8 ns;
"growing": a tone growing up to the next rise, whose last whole tank period reads it largest.
"""

import cmath
import json
import math
import pathlib
import re
import subprocess
from concurrent.futures import ThreadPoolExecutor

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches/core.sp"
CASE = ROOT / "tests/cases/core_measure.sp"
CASES = json.loads((ROOT / "tests/cases/core_measure.json").read_text())
DECK = CASES["deck"]
BEGIN, END = "* measure: begin", "* measure: end"
FIGURES = ["amp_mv", "amp_hi_mv", "in_mv", "gain_db", "leak_dbc", "leak_window_dbc", "leak_floor_dbc", "leak_tail_dbc",
           "leak_residue_dbc", "leak_flip_dbc", "leak_noflip_dbc", "baseband_rise_mv", "baseband_fall_mv", "phase_deg",
           "gate_delay_ps", "gate_width_ns", "vsw_mv", "vbd_mv", "core_power_mw"]
RUNS = [("tones", 0), ("tones", 1), ("decay", 0), ("decay", 1), ("turn", 0), ("growing", 0)]

FC = DECK["fc_ghz"] * 1e9
T = 1 / FC
N = 128
DT = T / N
SLOT = DECK["slot_ns"] * 1e-9
T0 = DECK["t0_ns"] * 1e-9
EDGE = DECK["rise_ps"] * 1e-12
TON = T0 - 0.4 * EDGE
TOFF = TON + DECK["cycles"] * T


def measurement(text):
    """The bench's measurement lines, markers included."""
    if text.count(BEGIN) != 1 or text.count(END) != 1:
        raise ValueError("benches/core.sp needs one measure: begin and one measure: end line")
    return text[text.index(BEGIN):text.index(END) + len(END)]


def ordered(values, order):
    return values[::-1] if order else values


def deck_text(name, order):
    case = CASES[name]
    amp = ordered(case["amp_v"], order)
    values = {"o0": case["offsets"][order], "o1": case["offsets"][1 - order], "taur": case["rise_tau_ns"] * 1e-9,
              "tauf": case["fall_tau_ns"] * 1e-9, "taus": max(case["onset_ns"], 1e-6) * 1e-9,  # 1 fs: no onset
              "taug": case.get("growing_tau_ns", 1.0) * 1e-9, "tn0": case["turn_deg"], "tn1": -case["turn_deg"],
              "rcore": DECK["rcore_ohm"], "vsw": DECK["vsw_v"], "vbd": DECK["vbd_v"]}
    for k in range(2):
        values[f"a{k}"] = amp[k]
        values[f"b{k}"] = ordered(case["vin_v"], order)[k]
        values[f"r{k}"] = ordered(case["rise_v"], order)[k]
        values[f"d{k}"] = ordered(case["fall_v"], order)[k]
        for key, label in (("tail_dbc", "tl"), ("mid_dbc", "md"), ("early_dbc", "er"), ("late_dbc", "lt"),
                           ("growing_dbc", "g")):
            level = ordered(case[key], order)[k] if key in case else None
            values[f"{label}{k}"] = 0.0 if level is None else amp[k] * 10 ** (level / 20)
    params = "\n".join(f".param {key}={value!r}" for key, value in values.items())
    text = CASE.read_text()
    for line in ("* case: parameters", "* measure: from benches/core.sp"):
        if text.count(line) != 1:
            raise ValueError(f"{CASE.name} needs one line {line}")
    return text.replace("* case: parameters", params).replace("* measure: from benches/core.sp",
                                                              measurement(BENCH.read_text()))


def parse(stdout):
    """The echoed figures; each must be there and a number."""
    found = dict(re.findall(r"(?m)^(\w+) = (\S+)$", stdout))
    missing = [name for name in FIGURES if name not in found]
    if missing:
        raise ValueError(f"ngspice printed no {', '.join(missing)}")
    figures = {name: float(found[name]) for name in FIGURES}
    if not all(math.isfinite(value) for value in figures.values()):
        raise ValueError(f"a figure is not a number: {figures}")
    return figures


def run_deck(path):
    run = subprocess.run(["ngspice", "-b", path.name], cwd=path.parent, capture_output=True, text=True, timeout=120)
    if run.returncode != 0:
        raise RuntimeError(f"ngspice failed on {path.name}: {run.stderr[-2000:]}")
    return parse(run.stdout)


def simulate(folder, name, order):
    path = folder / f"{name}_{order}.sp"
    path.write_text(deck_text(name, order))
    return run_deck(path)


class Runs:
    """Each case's figures, or the error of its run, raised by the test that reads it."""

    def __init__(self, results):
        self.results = results

    def __getitem__(self, run):
        if isinstance(self.results[run], Exception):
            raise self.results[run]
        return self.results[run]


@pytest.fixture(scope="module")
def figures(tmp_path_factory):
    folder = tmp_path_factory.mktemp("core_measure")

    def attempt(run):
        try:
            return simulate(folder, *run)
        except (OSError, RuntimeError, ValueError, subprocess.SubprocessError) as error:
            return error

    with ThreadPoolExecutor(max_workers=2) as pool:
        return Runs(dict(zip(RUNS, pool.map(attempt, RUNS))))


# the bench's definitions, on the linearized grid

def first_above(crossing):
    """The first sample after a crossing: the gate's edge as the bench counts it."""
    return (math.floor(crossing / DT) + 1) * DT


def edges():
    """The first pulse's rise (at 10%) and fall (at half height) as the bench reads them."""
    return first_above(TON), first_above(TOFF)


def baseband_steps(name, order):
    """(start, volts, tau) of every baseband step in the record."""
    case = CASES[name]
    steps = []
    for k in range(2):
        steps.append((TON + k * SLOT, ordered(case["rise_v"], order)[k], case["rise_tau_ns"] * 1e-9))
        steps.append((TOFF + k * SLOT, ordered(case["fall_v"], order)[k], case["fall_tau_ns"] * 1e-9))
    return steps


def period_mean(steps, start):
    """Mean over one period from start of the decaying steps."""
    total = 0.0
    for begin, volts, tau in steps:
        low = max(start, begin)
        if low < start + T:
            total += volts * tau * (math.exp(-(low - begin) / tau) - math.exp(-(start + T - begin) / tau))
    return total / T


def edge_baseband(steps, edge):
    """The largest period mean wholly within 1 ns after the edge, at quarter-period steps."""
    first, last = math.floor(edge / DT), math.floor((edge + 1e-9) / DT) - N
    return max(abs(period_mean(steps, index * DT)) for index in range(first, last + 1, N // 4))


def window_start(fall, offset):
    """The first period of a pulse's gated-off window: the tank's first rise 1 ns after the fall, on the
    nearest sample. The tank is sin(2 pi fc t + offset)."""
    cycle = offset / 360
    return math.floor((math.ceil((fall + 1e-9) * FC + cycle) - cycle) * N + 0.5) * DT


def decay_terms(volts, tau, onset):
    """(volts, tau) exponentials of a decay from volts whose onset takes onset: (1 - exp(-t/onset))^2 expanded."""
    if onset <= 0:
        return [(volts, tau)]
    return [(volts, tau), (-2 * volts, 1 / (1 / tau + 1 / onset)), (volts, 1 / (1 / tau + 2 / onset))]


def decay_phasor(volts, tau):
    """One-period phasor of a decay from volts at the period's start (a whole carrier period, e^-jwT = 1)."""
    return 2 * volts / T * (1 - math.exp(-T / tau)) / complex(1 / tau, 2 * math.pi * FC)


def db(ratio):
    return 20 * math.log10(ratio)


# tones: unequal pulses, bursts and steps, in both orders

@pytest.mark.parametrize("order", [0, 1])
def test_tones_read_the_worst_pulse(figures, order):
    case, found = CASES["tones"], figures[("tones", order)]
    grow = [db((1 + offset / 20) / 2) for offset in case["offsets"]]
    leak = [max(case["tail_dbc"][k], case["mid_dbc"][k] + max(grow), case["early_dbc"][k], case["late_dbc"][k])
            for k in range(2)]
    assert found["leak_dbc"] == pytest.approx(max(leak), abs=0.2)
    assert found["leak_tail_dbc"] == pytest.approx(max(case["tail_dbc"]), abs=0.2)
    # the residue over the last 1.0 ns holds the late burst, not the larger early one before it
    assert found["leak_residue_dbc"] == pytest.approx(max(case["late_dbc"]), abs=0.2)
    # q flips after the first pulse only
    assert found["leak_flip_dbc"] == pytest.approx(ordered(leak, order)[0], abs=0.2)
    assert found["leak_noflip_dbc"] == pytest.approx(ordered(leak, order)[1], abs=0.2)


@pytest.mark.parametrize("order", [0, 1])
def test_tones_read_the_least_and_largest_pulse(figures, order):
    case, found = CASES["tones"], figures[("tones", order)]
    low = case["amp_v"].index(min(case["amp_v"]))
    # the step under the pulse's first period moves its reading by up to 0.2%
    assert found["amp_mv"] == pytest.approx(1e3 * min(case["amp_v"]), rel=0.003)
    assert found["amp_hi_mv"] == pytest.approx(1e3 * max(case["amp_v"]), rel=0.003)
    # the input is read at the least pulse
    assert found["in_mv"] == pytest.approx(1e3 * case["vin_v"][low], rel=0.001)
    assert found["gain_db"] == pytest.approx(db(found["amp_mv"] / found["in_mv"]), abs=0.01)


@pytest.mark.parametrize("order", [0, 1])
def test_tones_baseband_at_each_edge(figures, order):
    found = figures[("tones", order)]
    steps = baseband_steps("tones", order)
    rise, fall = edges()
    expect_rise = max(edge_baseband(steps, rise + k * SLOT) for k in range(2))
    expect_fall = max(edge_baseband(steps, fall + k * SLOT) for k in range(2))
    # a sample's share of the period, 0.8%, is the grid's own doubt
    assert found["baseband_rise_mv"] == pytest.approx(1e3 * expect_rise, rel=0.015)
    assert found["baseband_fall_mv"] == pytest.approx(1e3 * expect_fall, rel=0.015)


def test_tones_gate_and_supplies(figures):
    found = figures[("tones", 0)]
    rise, fall = edges()
    assert found["gate_delay_ps"] == pytest.approx((rise - T0) * 1e12, abs=0.05)
    assert found["gate_width_ns"] == pytest.approx((fall - rise) * 1e9, abs=5e-5)
    assert found["vsw_mv"] == pytest.approx(1e3 * DECK["vsw_v"], rel=1e-6)
    assert found["vbd_mv"] == pytest.approx(1e3 * DECK["vbd_v"], rel=1e-6)
    assert found["core_power_mw"] == pytest.approx(1e3 * DECK["vdd"] ** 2 / DECK["rcore_ohm"], rel=1e-6)


# decay: what the removal leaves of a decay, its floor and the plain reading, in both orders

def decay_readings(order):
    """Per pulse and offset, the carrier reading, the floor and the plain reading of its window's first period.
    The removal takes off the running mean, sinh(x)/x of each exponential, x = T/(2 tau): it keeps
    1 - sinh(x)/x of it, and the floor, the running mean of what it keeps, sinh(x)/x of that."""
    case = CASES["decay"]
    _, fall = edges()
    readings = []
    for k in range(2):
        for offset in case["offsets"]:
            start = window_start(fall + k * SLOT, offset)
            terms = decay_terms(ordered(case["fall_v"], order)[k], case["fall_tau_ns"] * 1e-9,
                                case["onset_ns"] * 1e-9)
            kept, floor, plain = 0, 0, 0
            for volts, tau in terms:
                x = T / (2 * tau)
                share = math.sinh(x) / x
                phasor = decay_phasor(volts * math.exp(-(start - TOFF - k * SLOT) / tau), tau)
                kept += (1 - share) * phasor
                floor += share * (1 - share) * phasor
                plain += phasor
            peak = ordered(case["amp_v"], order)[k]
            readings.append((abs(kept) / peak, abs(floor) / peak, abs(plain) / peak))
    return readings


@pytest.mark.parametrize("order", [0, 1])
def test_decay_reads_its_known_residue_and_floor(figures, order):
    found = figures[("decay", order)]
    readings = decay_readings(order)
    assert found["leak_dbc"] == pytest.approx(db(max(r[0] for r in readings)), abs=0.2)
    assert found["leak_tail_dbc"] == pytest.approx(db(max(r[0] for r in readings)), abs=0.2)
    assert found["leak_floor_dbc"] == pytest.approx(db(max(r[1] for r in readings)), abs=0.2)
    assert found["leak_window_dbc"] == pytest.approx(db(max(r[2] for r in readings)), abs=0.2)


@pytest.mark.parametrize("order", [0, 1])
def test_decay_pulses(figures, order):
    case, found = CASES["decay"], figures[("decay", order)]
    assert found["amp_mv"] == pytest.approx(1e3 * min(case["amp_v"]), rel=0.001)
    assert found["amp_hi_mv"] == pytest.approx(1e3 * max(case["amp_v"]), rel=0.001)
    # pulse 1 is a 0 one slot later: 360 fc slot - 180 deg from pulse 0
    assert found["phase_deg"] == pytest.approx((360 * FC * SLOT - 180) % 360, abs=0.05)


def test_phase_over_the_central_span(figures):
    # the turns lie outside the central span, which reads as if there were none
    found = figures[("turn", 0)]
    assert found["phase_deg"] == pytest.approx((360 * FC * SLOT - 180) % 360, abs=0.05)


# growing: the window is read on whole tank periods, so its last period ends up to a period before the
# latest one the window allows

def growing_reading(volts, tau, cut, start):
    """One-period phasor of the removal's output for volts exp((t - cut)/tau) sin(2 pi fc t + 0.7), t < cut,
    from start. The running mean of Im(A exp(zt)), z = 1/tau + j w, is Im(g A exp(zt)) with
    g = -sinh(x)/(x + j pi), x = T/(2 tau); the phasor keeps the demodulated term and the image at 2 w."""
    w = 2 * math.pi * FC
    x = T / (2 * tau)
    amplitude = volts * math.exp(-cut / tau) * cmath.exp(0.7j) * (1 + math.sinh(x) / complex(x, math.pi))
    direct = amplitude / 1j / T * tau * (math.exp((start + T) / tau) - math.exp(start / tau))
    rate = complex(1 / tau, -2 * w)
    image = -amplitude.conjugate() / 1j / T * cmath.exp(rate * start) * (math.exp(T / tau) - 1) / rate
    return abs(direct + image)


def test_growing_tone_reads_at_the_last_whole_period(figures):
    case, found = CASES["growing"], figures[("growing", 0)]
    rise, fall = edges()
    tau = case["growing_tau_ns"] * 1e-9
    readings = []
    for k in range(2):
        for offset in case["offsets"]:
            first = round(window_start(fall + k * SLOT, offset) / DT)
            last = math.floor((rise + k * SLOT + SLOT) / DT) - N - N // 2
            start = (first + (last - first) // N * N) * DT
            volts = case["amp_v"][k] * 10 ** (case["growing_dbc"][k] / 20)
            readings.append(growing_reading(volts, tau, TON + (k + 1) * SLOT, start) / case["amp_v"][k])
    assert found["leak_dbc"] == pytest.approx(db(max(readings)), abs=0.2)
    assert found["leak_residue_dbc"] == pytest.approx(db(max(readings)), abs=0.2)


def test_the_case_runs_the_bench_text():
    deck = deck_text("tones", 0)
    assert measurement(BENCH.read_text()) in deck
    assert "while k < npulse" in deck


def test_a_bench_without_markers_fails():
    with pytest.raises(ValueError):
        measurement(BENCH.read_text().replace(END, ""))


def test_a_failing_run_fails(tmp_path):
    path = tmp_path / "broken.sp"
    path.write_text("broken\n.include nowhere.sp\nr1 a 0 1\n.op\n.end\n")
    with pytest.raises(RuntimeError):
        run_deck(path)


def test_a_run_without_figures_fails(tmp_path):
    path = tmp_path / "silent.sp"
    path.write_text("silent\nv1 a 0 1\nr1 a 0 1\n.op\n.end\n")
    with pytest.raises(ValueError):
        run_deck(path)


def test_garbled_output_fails():
    with pytest.raises(ValueError):
        parse("amp_mv = 30\nleak_dbc = nan\n")
    printed = "\n".join(f"{name} = 1" for name in FIGURES)
    assert parse(printed)["amp_mv"] == 1
    with pytest.raises(ValueError):
        parse(printed.replace("leak_dbc = 1", "leak_dbc = nan"))
