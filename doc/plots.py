"""Generates the datasheet's plots in doc/: pulses.png and leakage.png from the tx runs that `make test`
leaves (build/signoff/tyrgate/spec/tx), spectrum.png from `make spectrum` (build/spectrum) and
tuning.png from `make tuning` (build/tuning).

Every input is read and checked before any plot is drawn; a missing or garbled file stops it with
its name, and no plot is written.
"""

import ast
import math
import pathlib
import re
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import measure  # noqa: E402

DOC = ROOT / "doc"
TX_RUN = ROOT / "build/signoff/tyrgate/spec/tx"
SPECTRUM_RUN = ROOT / "build/spectrum/spec/spectrum"
TUNING_RUN = ROOT / "build/tuning/spec/tuning"

TX_CORNERS = ["tt", "slow_hot", "slow_cold", "fast_cold"]
SPECTRUM_CORNERS = ["tt", "slow_hot", "fast_cold"]
TUNING_CORNERS = ["tt", "slow_hot", "fast_cold"]
RECORD_COLUMNS = ["tank", "out", "gate", "q", "ab", "pol", "pend", "supply"]
VDD = {"tt": 1.2, "slow_hot": 1.08, "slow_cold": 1.08, "fast_cold": 1.32}

LEAK_LIMIT_DBC = -30.0
MASK_DBM_MHZ = -41.3
MASK_GHZ = (3.1, 10.6)
VCO_ENDS_GHZ = (7.2, 8.2)

SIZE = (6.0, 3.5)
DPI = 100


class PlotError(Exception):
    pass


def need(path):
    if not path.is_file():
        raise PlotError(f"{path.relative_to(ROOT)} is missing; run make plots")
    return path


def tx_constants():
    """The word (LSB first) and the slot from benches/tx.py, read without running the bench."""
    path = need(ROOT / "benches/tx.py")
    found = {}
    for node in ast.parse(path.read_text()).body:
        if isinstance(node, ast.Assign) and len(node.targets) == 1 and isinstance(node.targets[0], ast.Name):
            if node.targets[0].id in ("WORD", "SLOT_NS"):
                found[node.targets[0].id] = node.value
    try:
        word = ast.literal_eval(found["WORD"])
        slot = found["SLOT_NS"]
        slot_ns = ast.literal_eval(slot.left) / ast.literal_eval(slot.right)
    except (KeyError, ValueError, AttributeError, TypeError) as error:
        raise PlotError(f"benches/tx.py: no WORD or SLOT_NS to read ({error})") from None
    if len(word) != 16 or set(word) != {0, 1}:
        raise PlotError(f"benches/tx.py: WORD is not 16 bits of both signs: {word}")
    return word, slot_ns


def figure_from_log(path, name):
    """The value printed as 'name = N' in a run's command.log; exactly one, finite."""
    values = re.findall(rf"^{re.escape(name)} = (\S+)\s*$", need(path).read_text(errors="replace"), re.MULTILINE)
    if len(values) != 1:
        raise PlotError(f"{path.relative_to(ROOT)}: {len(values)} lines of '{name} = N', not one")
    try:
        value = float(values[0])
    except ValueError:
        raise PlotError(f"{path.relative_to(ROOT)}: '{name} = {values[0]}' is not a number") from None
    if not math.isfinite(value):
        raise PlotError(f"{path.relative_to(ROOT)}: '{name} = {values[0]}' is not finite")
    return value


def load_csv(path, header, least_rows):
    """A CSV with the given header line, every value finite."""
    with open(need(path)) as handle:
        first = handle.readline().strip()
        if first != header:
            raise PlotError(f"{path.relative_to(ROOT)}: header '{first}', expected '{header}'")
        try:
            rows = np.loadtxt(handle, delimiter=",", ndmin=2)
        except ValueError as error:
            raise PlotError(f"{path.relative_to(ROOT)}: {error}") from None
    if rows.shape[0] < least_rows or rows.shape[1] != len(header.split(",")):
        raise PlotError(f"{path.relative_to(ROOT)}: {rows.shape[0]} rows of {rows.shape[1]} columns")
    if not np.all(np.isfinite(rows)):
        raise PlotError(f"{path.relative_to(ROOT)}: a value is not a number")
    return rows


def load_pulses(word, slot_ns):
    """From the tt record: a 1 and the 0 after it, each timed from the tank's first rising zero
    crossing after its gate's rise, so that the two carriers line up on the VCO's phase."""
    path = need(TX_RUN / "tt/record.txt")
    try:
        time, columns = measure.load_wrdata(path, RECORD_COLUMNS)
    except measure.MeasureError as error:
        raise PlotError(str(error)) from None
    vdd = VDD["tt"]
    edges = measure.gate_edges(time, columns["gate"], vdd)
    if len(edges) != len(word):
        raise PlotError(f"{path.relative_to(ROOT)}: {len(edges)} gate pulses, the word has {len(word)}")
    if any(b - a > 1.5 * slot_ns * 1e-9 for (a, _), (b, _) in zip(edges, edges[1:])):
        raise PlotError(f"{path.relative_to(ROOT)}: the gate pulses are not one a slot")
    chosen = next((k for k in range(len(word) - 1) if word[k] == 1 and word[k + 1] == 0), None)
    if chosen is None:
        raise PlotError("benches/tx.py: the word holds no 1 followed by a 0")
    zeros = measure.crossings(time, columns["tank"], 0.0)
    shown = []
    for k in (chosen, chosen + 1):
        rise, fall = edges[k]
        q = float(np.interp(0.5 * (rise + fall), time, columns["q"])) > vdd / 2
        if int(q) != word[k]:
            raise PlotError(f"{path.relative_to(ROOT)}: pulse {k + 1} has q {int(q)} but bit {word[k]}")
        after = zeros[zeros > rise]
        if len(after) == 0 or after[0] - rise > 0.5e-9:
            raise PlotError(f"{path.relative_to(ROOT)}: no tank period after pulse {k + 1}'s gate rise")
        start = after[0]
        keep = (time >= rise - 0.3e-9) & (time <= fall + 0.8e-9)
        if np.count_nonzero(keep) < 100:
            raise PlotError(f"{path.relative_to(ROOT)}: pulse {k + 1} holds too few points")
        shown.append({"pulse": k + 1, "bit": word[k], "time": 1e9 * (time[keep] - start),
                      "out": 1e3 * columns["out"][keep], "gate": columns["gate"][keep]})
    return shown


def draw_pulses(plt, shown):
    fig, axis = plt.subplots(figsize=SIZE)
    gate = axis.twinx()
    for pulse, color in zip(shown, ("C0", "C1")):
        name = f"pulse {pulse['pulse']}, bit {pulse['bit']}"
        axis.plot(pulse["time"], pulse["out"], color=color, lw=0.9, label=f"{name}: v(outp) - v(outn)")
        gate.plot(pulse["time"], pulse["gate"], color=color, lw=0.8, ls="--", alpha=0.6, label=f"{name}: gate")
    gate.set_ylim(-0.1, 3.2)
    gate.set_yticks([0, 1.2])
    gate.set_ylabel("gate (V)", fontsize=8)
    gate.tick_params(labelsize=7)
    axis.set_ylim(-45, 75)
    axis.set_xlabel("time from the tank's first rising zero crossing after the gate's rise (ns)", fontsize=8)
    axis.set_ylabel("output (mV)", fontsize=8)
    axis.tick_params(labelsize=7)
    axis.grid(alpha=0.3)
    lines = axis.get_lines() + gate.get_lines()
    axis.legend(lines, [line.get_label() for line in lines], fontsize=7, ncol=2, loc="upper center")
    axis.set_title("one pulse of each sign, tx record at tt, extracted core (make test)", fontsize=9)
    fig.tight_layout()
    return fig


LEAK_FIGURES = [("leak_window_dbc", "the plain one-period reading (leak_window_dbc)", "s"),
                 ("leak_dbc", "carrier, baseband removed (tx.leak_dbc)", "o"),
                 ("leak_floor_dbc", "the measure's floor for the record's baseband", "v")]


def load_leakage():
    return {name: {corner: figure_from_log(TX_RUN / corner / "command.log", name) for corner in TX_CORNERS}
            for name, _, _ in LEAK_FIGURES}


def draw_leakage(plt, leakage):
    fig, axis = plt.subplots(figsize=SIZE)
    x = np.arange(len(TX_CORNERS))
    lowest = 0.0
    for index, (name, text, marker) in enumerate(LEAK_FIGURES):
        values = [leakage[name][corner] for corner in TX_CORNERS]
        lowest = min(lowest, min(values))
        axis.plot(x, values, marker, color=f"C{index}", label=text)
        for k, value in enumerate(values):
            axis.annotate(f"{value:.1f}", (k, value), textcoords="offset points", xytext=(8, -3), fontsize=6)
    axis.axhline(LEAK_LIMIT_DBC, color="C3", lw=1.0, label="limit, -30 dBc")
    axis.fill_between([-0.5, len(x) - 0.5], LEAK_LIMIT_DBC, 0, color="C3", alpha=0.08)
    axis.set_xlim(-0.5, len(x) - 0.5)
    axis.set_ylim(lowest - 8, LEAK_LIMIT_DBC + 5)
    axis.set_xticks(x, TX_CORNERS, fontsize=8)
    axis.set_ylabel("leakage (dBc)", fontsize=8)
    axis.tick_params(labelsize=7)
    axis.grid(alpha=0.3)
    axis.legend(fontsize=6, loc="center right")
    axis.set_title("gated-off carrier against the pulse, extracted core (make test)", fontsize=9)
    fig.tight_layout()
    return fig


def draw_spectrum(plt, spectra):
    fig, axis = plt.subplots(figsize=SIZE)
    styles = {"tt": ("C0", 1.0), "slow_hot": ("C1", 0.7), "fast_cold": ("C2", 0.7)}
    for corner in SPECTRUM_CORNERS:
        data = spectra[corner]
        keep = (data["f"] >= 2.0) & (data["f"] <= 13.0)
        color, width = styles[corner]
        if corner == "tt":
            axis.plot(data["f"][keep], data["psd"][keep], color=color, lw=0.3, alpha=0.35, label="tt, 1 MHz bins")
        label = f"{corner}, 21 MHz mean (peak in 1 MHz {data['peak']:.1f} dBm/MHz)"
        axis.plot(data["f"][keep], smooth(data["psd"])[keep], color=color, lw=width, label=label)
    axis.hlines(MASK_DBM_MHZ, *MASK_GHZ, color="C3", lw=1.2, label="mask, -41.3 dBm/MHz")
    axis.set_xlim(2.0, 13.0)
    axis.set_ylim(-100, -10)
    axis.set_xlabel("frequency (GHz)", fontsize=8)
    axis.set_ylabel("PSD (dBm/MHz)", fontsize=8)
    axis.tick_params(labelsize=7)
    axis.grid(alpha=0.3)
    axis.legend(fontsize=6.5, loc="upper right", framealpha=0.9)
    axis.set_title("output spectrum into 2 x 50 ohm, model figures (make spectrum)", fontsize=9)
    fig.tight_layout()
    return fig


def draw_tuning(plt, curves):
    fig, axis = plt.subplots(figsize=SIZE)
    styles = {"tt": "-", "slow_hot": "--", "fast_cold": ":"}
    for corner in TUNING_CORNERS:
        for band, points in curves[corner].items():
            label = f"band {band:02b}" if corner == "tt" else None
            axis.plot(points[:, 0], points[:, 1], styles[corner], marker=".", ms=3, lw=1.0, color=f"C{band}", label=label)
    for corner in TUNING_CORNERS:
        axis.plot([], [], styles[corner], color="0.3", lw=1.0, label=corner)
    for level in VCO_ENDS_GHZ:
        axis.axhline(level, color="C3", lw=0.8)
    axis.text(0.1, VCO_ENDS_GHZ[0] - 0.09, "7.2 GHz", color="C3", fontsize=7)
    axis.text(0.1, VCO_ENDS_GHZ[1] + 0.03, "8.2 GHz", color="C3", fontsize=7)
    axis.set_xlabel("vtune (V)", fontsize=8)
    axis.set_ylabel("frequency (GHz)", fontsize=8)
    axis.tick_params(labelsize=7)
    axis.grid(alpha=0.3)
    axis.legend(fontsize=7, ncol=2, loc="upper left", bbox_to_anchor=(1.0, 1.0))
    axis.set_title("VCO tuning, settled from the operating point, schematic (make tuning)", fontsize=8)
    fig.tight_layout()
    return fig


def main():
    word, slot_ns = tx_constants()
    shown = load_pulses(word, slot_ns)
    leakage = load_leakage()
    spectra = load_spectrum()
    curves = load_tuning()

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    for name, fig in (("pulses", draw_pulses(plt, shown)), ("leakage", draw_leakage(plt, leakage)),
                      ("spectrum", draw_spectrum(plt, spectra)), ("tuning", draw_tuning(plt, curves))):
        path = DOC / f"{name}.png"
        fig.savefig(path, dpi=DPI, metadata={"Software": None})
        plt.close(fig)
        print(f"{path.relative_to(ROOT)}: {path.stat().st_size // 1024} kB")


if __name__ == "__main__":
    try:
        main()
    except PlotError as error:
        sys.exit(f"plots: {error}")
