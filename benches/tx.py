"""tx: the whole transmitter on transistors, band and trim chosen, one 16-pulse record at 120 Mpps."""

import math
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import measure  # noqa: E402
from runner import HELD_OFF_CORE, LOAD, ROOT, RUN, STEP, VDD, includes, tank_noise, transient  # noqa: E402

SLOT_NS = 1e3 / 120.0
CLOCK_DELAY_NS = 1.0
TARGET_GHZ = 7.7
TARGET_WIDTH_NS = 1.0
# the trim's ends; the width follows the line between them within the trim bench's trim_inl_lsb
TRIM_CODES = [0, 15]
# pulses of one code spread by about a trim step, so each code is read on this many pulses
TRIM_REPEATS = 2
# a code moves after the last pulse has ended and before the clock falls, so the chain's whole rise
# runs on it (moved 3 ns before the edge, bit 3 was switched in partway through n3's rise)
TRIM_LEAD_NS = 5.5
# the band search's and trim run's lead: the tank grows from its seed to 90% in 3.1 to 4.4 ns at the corners
SETTLE_NS = 8.0
# the tank noise seeds start-up; once the oscillation has grown out of it, it only costs time points
NOISE_NS = 4.0
SETTLED_SHARE = 0.9
# the record's largest step; the band search and trim runs keep the runner's, for frequency and width
RECORD_STEP = "2p"

# LSB first; runs of one to three, eight of each sign; bit 0 differs from pol_drv's reset (q low)
WORD = [1, 1, 0, 1, 0, 0, 0, 1, 1, 1, 0, 0, 1, 0, 1, 0]
# a 1's output phase against a - b: the driver inverts, and the commutator and driver lag about
# 50 deg at 7.7 GHz (core bench at tt, out against a - b: 130 deg)
SIGN_DEG = 130.0
# the controller samples load at a falling edge; bit 0's pulse starts this many rising edges later
LOAD_TO_FIRST_SLOTS = 3

LEVELS = [
    "ip/ctrl_io.sp",
    "ip/tyrgate.sp",
    "ip/wires/vco.sp",
    "ip/wires/vco_buf.sp",
    "ip/wires/bias.sp",
    "ip/wires/pulse_gen.sp",
    "ip/wires/pol_drv.sp",
    "benches/tank_noise.sp",
]


def clock_edge(slot):
    """Time (s) of the rising clock edge's start in slot n."""
    return (CLOCK_DELAY_NS + slot * SLOT_NS) * 1e-9


def static(name, level, series="1k"):
    return f"v{name} {name}_drive 0 {level}\nr{name} {name}_drive {name} {series}\n"


def pwl_pin(name, changes, series="1k", edge=50e-12):
    """A pin stepped between 0 and vdd at the given (time, level) changes, through its series resistor."""
    points, last = ["0", f"{{{changes[0][1]}*vdd}}"], changes[0][1]
    for time, level in changes[1:]:
        if level != last:
            points += [f"{time:.4e}", f"{{{last}*vdd}}", f"{time + edge:.4e}", f"{{{level}*vdd}}"]
            last = level
    return f"v{name} {name}_drive 0 pwl({' '.join(points)})\nr{name} {name}_drive {name} {series}\n"


def common(supply=True):
    return (includes(LEVELS)
            + ("vsup vsup 0 {vdd}\nlsup vsup sup_l 1n\nrsup sup_l vdd 0.5\n" if supply else "")
            + "vss vss 0 0\n"
            "iib vsup ibias_src 50u\nrib ibias_src ibias 1\nrleak vsup ibias 1meg\n"
            "vvt vt_drive 0 {vdd/2}\nrvt vt_drive vtune 10k\ncvt vtune 0 10p\n")


def clock():
    high = SLOT_NS / 2 - 0.05
    return (f"vclk clk_drive 0 pulse(0 {{vdd}} {CLOCK_DELAY_NS}n 50p 50p {high:.4f}n {SLOT_NS:.4f}n)\n"
            "rclk clk_drive clk 50\n")


def band_pins(band):
    return static("band1", f"{{{band >> 1}*vdd}}") + static("band0", f"{{{band & 1}*vdd}}")


def vco_group():
    return ("xbias vdd vss ibias vbt vbb vbd vsw bias\nxcoil tp tn ct coil\n"
            "xvco vdd vss tp tn ct vtune band1 band0 vbt vco\nxbuf vdd vss tp tn bp bn vbb vsw vco_buf\n"
            "xwvco vss tp tn vtune band1 band0 wires_vco\nxwbuf vss bp bn wires_vco_buf\nxwbias vss vbt vbb vbd vsw wires_bias\n"
            + tank_noise("tp", "tn", NOISE_NS))


def simulate(name, body, stop_ns, vectors, lets, step=STEP):
    return transient("tx", name, body, stop_ns, vectors, lets, step)


def band_search():
    """One VCO run with the band code stepped every few ns; the code nearest the target wins."""
    segment_ns = 4.0
    codes = [0, 1, 2, 3]
    stop = SETTLE_NS + segment_ns * len(codes)
    body = common() + vco_group() + HELD_OFF_CORE
    changes = [(0.0, codes[0])] + [((SETTLE_NS + segment_ns * (i - 1)) * 1e-9, code) for i, code in enumerate(codes) if i]
    body += pwl_pin("band1", [(t, code >> 1) for t, code in changes])
    body += pwl_pin("band0", [(t, code & 1) for t, code in changes])
    time, columns = simulate("band", body, stop, ["v(tp)", "v(tn)"], {"tank": "v(tp)-v(tn)"})
    found = {}
    for i, code in enumerate(codes):
        end = (SETTLE_NS + segment_ns * i) * 1e-9
        found[code] = measure.frequency(time, columns["tank"], end - 2e-9, end)
    best = min(found, key=lambda code: abs(found[code] - TARGET_GHZ * 1e9))
    return best, found


def trim_pins(first, codes):
    """trim[3:0] stepped to one code a pulse from slot first, each code TRIM_LEAD_NS before its edge."""
    pins = ""
    for bit in range(4):
        changes = [(0.0, codes[0] >> bit & 1)]
        changes += [(clock_edge(first + k) - TRIM_LEAD_NS * 1e-9, code >> bit & 1) for k, code in enumerate(codes)]
        pins += pwl_pin(f"trim{bit}", changes)
    return pins


def gated_run(name, band, codes, pols=None, vectors=()):
    """pulse_gen and the core with the VCO, fire held high, one trim code a pulse. pols gives each
    pulse's q, moved at the clock's fall a slot ahead as the controller moves pol; None holds pol high."""
    body = common() + clock() + band_pins(band) + vco_group() + LOAD
    body += static("rst_n", "{vdd}") + static("fire", "{vdd}")
    first = math.ceil((SETTLE_NS - CLOCK_DELAY_NS) / SLOT_NS)
    if pols is None:
        body += static("pol", "{vdd}")
    else:
        changes = [(0.0, pols[0])] + [(clock_edge(first + k - 1) - SLOT_NS / 2 * 1e-9, pol) for k, pol in enumerate(pols)]
        body += pwl_pin("pol", changes)
    body += ("xpulse vdd vss clk fire rst_n trim3 trim2 trim1 trim0 gate goff pend pulse_gen\n"
             "xpol vdd vss pend pol rst_n q qb pol_drv\n"
             "xcore vdd vss bp bn gate goff q qb vsw vbd outp outn core\n"
             "xwpulse gate goff pend vss wires_pulse_gen\nxwpol q qb vss wires_pol_drv\n")
    body += trim_pins(first, codes)
    lets = {"tank": "v(tp)-v(tn)", "out": "v(outp)-v(outn)", "gate": "v(gate)", "clk": "v(clk)", "pend": "v(pend)"}
    lets.update(dict(vectors))
    saves = ["v(tp)", "v(tn)", "v(outp)", "v(outn)", "v(gate)", "v(clk)", "v(pend)"] + [
        vector for expression in dict(vectors).values() for vector in expression.replace("-", " ").split()]
    time, columns = simulate(name, body, clock_edge(first + len(codes)) * 1e9 + 0.8, saves, lets)
    return first, time, columns


def trim_run(name, band, codes):
    """Envelope widths and pend's delay after the clock for each code, each the mean of TRIM_REPEATS pulses."""
    sequence = [code for code in codes for _ in range(TRIM_REPEATS)]
    first, time, columns = gated_run(name, band, sequence)
    keep = time >= clock_edge(first) - 1e-9
    widths, rises = measure.envelope_widths(time[keep], columns["tank"][keep], columns["out"][keep],
                                            columns["gate"][keep], VDD, SLOT_NS)
    if len(widths) != len(sequence):
        raise measure.MeasureError(f"the trim run gave {len(widths)} pulses for {len(sequence)} codes")
    pend = measure.crossings(time, columns["pend"], VDD / 2)
    clk_rise = clock_edge(first + np.arange(len(sequence))) + 25e-12
    pend_after = [pend[pend > edge][0] - edge for edge in clk_rise]
    mean = {code: [] for code in codes}
    for code, width, delay in zip(sequence, widths, pend_after):
        mean[code].append((width, delay))
    return ({code: float(np.mean([w for w, _ in read])) for code, read in mean.items()},
            {code: float(np.mean([d for _, d in read])) for code, read in mean.items()})


def trim_choice(widths):
    """The code for 1.0 ns, read off the line through the two measured codes that bracket it, as the
    width rises by about 0.05 ns a code; and whether 1.0 ns lay outside the codes' reach."""
    codes = sorted(widths)
    values = [widths[code] for code in codes]
    if all(np.diff(values) > 0):
        # np.interp holds the end code when 1.0 ns lies outside codes 0 to 15; trim_clamped says so
        best = int(round(float(np.interp(TARGET_WIDTH_NS, values, codes))))
    else:
        best = min(widths, key=lambda code: abs(widths[code] - TARGET_WIDTH_NS))
    return best, not values[0] <= TARGET_WIDTH_NS <= values[-1]


def trim_search(band):
    """One short run of the two end codes, each read twice."""
    widths, pend = trim_run("trim", band, TRIM_CODES)
    best, clamped = trim_choice(widths)
    return best, widths, pend, clamped


def record_timing():
    """The record's times (s): reset's release, load's edges, the first pulse's and the record's ends."""
    # load is taken at the first falling clock edge, after reset and while the tank starts; the controller's
    # latency of 2.5 slots leaves the tank 21 ns to settle before the first pulse
    load_fall = clock_edge(0) + SLOT_NS / 2 * 1e-9
    first_slot = LOAD_TO_FIRST_SLOTS
    return {"reset": 4e-9, "load_rise": load_fall - SLOT_NS / 2 * 1e-9, "load_fall": load_fall + SLOT_NS / 2 * 1e-9,
            "first_slot": first_slot, "first": clock_edge(first_slot),
            "start": clock_edge(first_slot - 1), "stop": clock_edge(first_slot + len(WORD) + 1) + 0.05e-9}


def skew_cap(bp, a, farads):
    """An uncancelled coupling from bp into a, added by the bench outside the IP; none when zero."""
    return f"cskew {bp} {a} {farads:.4e}\n" if farads else ""


def record(band, trim, skew=0.0, name="record"):
    """The 16-pulse record: reset, one word loaded as the tank starts, one idle slot either side. skew (F) adds
    a coupling from bp to a outside the IP, as the model's agreement row reads the leakage on one."""
    timing = record_timing()
    first_slot = timing["first_slot"]
    stop_ns = timing["stop"] * 1e9
    body = common() + clock() + LOAD
    body += band_pins(band)
    body += "".join(static(f"trim{bit}", f"{{{trim >> bit & 1}*vdd}}") for bit in range(4))
    body += pwl_pin("rst_n", [(0.0, 0), (timing["reset"], 1)])
    body += pwl_pin("load", [(0.0, 0), (timing["load_rise"], 1), (timing["load_fall"], 0)])
    body += "".join(static(f"data{bit}", f"{{{WORD[bit]}*vdd}}") for bit in range(16))
    body += ".model ctrl_core d_cosim simulation=\"ivlng\" sim_args=[\"./ctrl.vvp\"] delay=50p\n"
    data = " ".join(f"data{bit}" for bit in range(15, -1, -1))
    body += (f"xdut vdd vss ibias vtune band1 band0 trim3 trim2 trim1 trim0 clk rst_n load {data} ready outp outn tyrgate\n"
             + tank_noise("xdut.tp", "xdut.tn", NOISE_NS) + skew_cap("xdut.bp", "xdut.xcore.a", skew))
    vectors = ["v(xdut.tp)", "v(xdut.tn)", "v(outp)", "v(outn)", "v(xdut.gate)", "v(xdut.q)",
               "v(xdut.xcore.a)", "v(xdut.xcore.b)", "v(xdut.pol)", "v(xdut.pend)", "v(clk)", "i(vsup)", "i(iib)"]
    lets = {"tank": "v(xdut.tp)-v(xdut.tn)", "out": "v(outp)-v(outn)", "gate": "v(xdut.gate)", "q": "v(xdut.q)",
            "ab": "v(xdut.xcore.a)-v(xdut.xcore.b)", "pol": "v(xdut.pol)", "pend": "v(xdut.pend)", "supply": "-i(vsup)"}
    time, columns = simulate(name, body, stop_ns, vectors, lets, RECORD_STEP)
    # the tank must have grown out of its start-up seed by the slot the figures start in
    start = timing["start"]
    settled = measure.settled_share(time, columns["tank"], start, clock_edge(first_slot))
    if settled < SETTLED_SHARE:
        raise measure.MeasureError(f"the tank held only {settled:.2f} of its amplitude in the slot before the first pulse")
    keep = time >= start
    result = measure.figures(time[keep], columns["tank"][keep], columns["out"][keep], columns["gate"][keep],
                             columns["q"][keep], columns["ab"][keep], VDD, SLOT_NS, clock_edge(first_slot), WORD, SIGN_DEG)
    result["tank_settled_share"] = settled
    result["power_mw"] = 1e3 * VDD * np.trapezoid(columns["supply"][keep], time[keep]) / (time[-1] - time[keep][0])
    result["pol_setup_ns"], result["pol_hold_ns"] = pol_margins(time, columns["pol"], columns["pend"])
    return result


def pol_margins(time, pol, pend):
    """Least time from pol's last change to pend's rise, and from that rise to pol's next change."""
    changes = np.sort(np.concatenate([measure.crossings(time, pol, VDD / 2, True), measure.crossings(time, pol, VDD / 2, False)]))
    rises = measure.crossings(time, pend, VDD / 2)
    if len(changes) == 0 or len(rises) == 0:
        raise measure.MeasureError("pol or pend never moved")
    setup, hold = [], []
    for rise in rises:
        before, after = changes[changes <= rise], changes[changes > rise]
        if len(before):
            setup.append(rise - before[-1])
        if len(after):
            hold.append(after[0] - rise)
    return 1e9 * min(setup), 1e9 * min(hold)


def pend_at(code, pend):
    codes = sorted(pend)
    return float(np.interp(code, codes, [pend[c] for c in codes]))


def link_controller():
    """The record's d_cosim loads the controller from the run folder."""
    vvp = ROOT / "build/rtl/ctrl.vvp"
    if not vvp.exists():
        sys.exit("build/rtl/ctrl.vvp is missing; run make rtl first")
    link = RUN / "ctrl.vvp"
    link.unlink(missing_ok=True)
    link.symlink_to(vvp)


def main():
    link_controller()
    band, frequencies = band_search()
    trim, widths, pend, clamped = trim_search(band)
    result = record(band, trim)
    result["band"] = band
    result["trim"] = trim
    result["trim_clamped"] = int(clamped)
    result["f_band_ghz"] = frequencies[band] / 1e9
    # pol moves with the clock's fall whatever the trim, so its margin at the trim ends follows pend's shift
    result["pol_setup_code0_ns"] = result["pol_setup_ns"] + 1e9 * (pend[0] - pend_at(trim, pend))
    result["pol_setup_code15_ns"] = result["pol_setup_ns"] + 1e9 * (pend[15] - pend_at(trim, pend))
    for name, value in result.items():
        print(f"{name} = {float(value):.6g}")


if __name__ == "__main__":
    try:
        main()
    except measure.MeasureError as error:
        sys.exit(f"tx: {error}")
