"""The dummies' cancellation at tt, from the runs that `make cancellation` leaves in build/cancellation:
the core bench on the extracted core with an uncancelled coupling skew from bp into a (extracted/),
the schematic with SC and SD (schematic/) and without them (schematic-nodummy/).

Prints each run's leak_dbc, leak_floor_dbc and amp_mv; the slope of leak_dbc in dB per decade of
skew over the points well above the zero-skew level (the floor); the leakage that 1 fF costs and the
coupling that reaches the -30 dBc row; what the dummies buy on the schematic. Draws
doc/cancellation.png.

Every figure is read and checked before anything is printed; a missing or garbled one stops it
with its file's name, and no plot is written.
"""

import math
import pathlib
import re
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
PNG = ROOT / "doc/cancellation.png"

SKEWS_FF = [0.0, 0.01, 0.03, 0.1, 0.3, 1.0]
FIGURES = ["leak_dbc", "leak_floor_dbc", "amp_mv"]
LEAK_LIMIT_DBC = -30.0
ABOVE_FLOOR_DB = 20.0  # points in the slope fit: coupling rules, the residue adds < 1 dB
SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "a": 1e-18}

SIZE = (6.0, 3.5)
DPI = 100


class CancelError(Exception):
    pass


def shown(path):
    try:
        return path.relative_to(ROOT)
    except ValueError:
        return path


def need(path):
    if not path.is_file():
        raise CancelError(f"{shown(path)} is missing; run make cancellation")
    return path


def spice_number(word, path):
    """A SPICE value in farads, with its scale letter."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([a-zA-Z]*)", word)
    scale = match and (1.0 if not match.group(2) else SUFFIX.get(match.group(2)[0].lower()))
    if scale is None:
        raise CancelError(f"{shown(path)}: skew '{word}' is not a number")
    return float(match.group(1)) * scale


def figure(path, name):
    """The value printed as 'name = N' in a run's run.log; exactly one, finite."""
    values = re.findall(rf"^{re.escape(name)} = (\S+)\s*$", need(path).read_text(errors="replace"), re.MULTILINE)
    if len(values) != 1:
        raise CancelError(f"{shown(path)}: {len(values)} lines of '{name} = N', not one")
    try:
        value = float(values[0])
    except ValueError:
        raise CancelError(f"{shown(path)}: '{name} = {values[0]}' is not a number") from None
    if not math.isfinite(value):
        raise CancelError(f"{shown(path)}: '{name} = {values[0]}' is not finite")
    return value


def skew_of(folder):
    """The skew that the run's deck ended with: the last .param that sets it wins."""
    path = need(folder / "run.sp")
    words = []
    for line in path.read_text(errors="replace").splitlines():
        if line.lower().startswith(".param"):
            words += re.findall(r"(?i)(?<!\w)skew\s*=\s*(\S+)", line)
    if not words:
        raise CancelError(f"{shown(path)}: no .param skew")
    return spice_number(words[-1], path) * 1e15


def run(folder):
    log = folder / "run.log"
    return {name: figure(log, name) for name in FIGURES} | {"log": log}


def load(base):
    """The extracted sweep by skew (fF), then the schematic with and without the dummies."""
    sweep_root = base / "extracted/spec/core"
    if not sweep_root.is_dir():
        raise CancelError(f"{shown(sweep_root)} is missing; run make cancellation")
    sweep = {}
    for folder in sorted(sweep_root.iterdir()):
        if folder.is_dir():
            skew = skew_of(folder)
            if any(math.isclose(skew, known, rel_tol=1e-6, abs_tol=1e-9) for known in sweep):
                raise CancelError(f"{shown(folder)}: a second run at skew {skew:g} fF")
            sweep[skew] = run(folder)
    for skew in SKEWS_FF:
        if not any(math.isclose(skew, known, rel_tol=1e-6, abs_tol=1e-9) for known in sweep):
            raise CancelError(f"{shown(sweep_root)}: no run at skew {skew:g} fF, only at {sorted(sweep)}")
    if len(sweep) != len(SKEWS_FF):
        raise CancelError(f"{shown(sweep_root)}: runs at {sorted(sweep)}, expected {SKEWS_FF}")
    sweep = dict(sorted(sweep.items()))
    schematic = run(base / "schematic/spec/core/tt")
    nodummy = run(base / "schematic-nodummy/spec/core/tt")
    return sweep, schematic, nodummy


def analyse(sweep):
    """The line through the points ABOVE_FLOOR_DB over the zero-skew level, in dB against log10(skew / 1 fF)."""
    floor = sweep[0.0]["leak_dbc"]
    used = [(skew, one["leak_dbc"]) for skew, one in sweep.items() if skew > 0 and one["leak_dbc"] >= floor + ABOVE_FLOOR_DB]
    if len(used) < 2:
        raise CancelError(f"only {len(used)} runs stand {ABOVE_FLOOR_DB:g} dB over the zero-skew level; no slope")
    x = np.log10([skew for skew, _ in used])
    y = np.array([leak for _, leak in used])
    slope, at_1ff = np.polyfit(x, y, 1)
    if slope <= 0:
        raise CancelError(f"leak_dbc falls as the skew grows ({slope:.2f} dB a decade)")
    fit = {"floor": floor, "used": used, "slope": float(slope), "at_1ff": float(at_1ff),
           "spread": float(np.max(np.abs(y - (slope * x + at_1ff))))}
    return fit | {"limit_ff": skew_for(fit, LEAK_LIMIT_DBC), "floor_ff": skew_for(fit, floor)}


def skew_for(fit, leak):
    """The skew (fF) at which the fitted line reads leak."""
    return 10 ** ((leak - fit["at_1ff"]) / fit["slope"])


def report(sweep, schematic, nodummy, fit):
    rows = [("extracted", skew, one) for skew, one in sweep.items()]
    rows += [("schematic", 0.0, schematic), ("schematic, no SC SD", 0.0, nodummy)]
    print(f"{'case':<20} {'skew (fF)':>9} {'leak_dbc':>9} {'leak_floor_dbc':>14} {'amp_mv':>8}")
    for case, skew, one in rows:
        print(f"{case:<20} {skew:>9g} {one['leak_dbc']:>9.2f} {one['leak_floor_dbc']:>14.2f} {one['amp_mv']:>8.2f}")
    print()
    points = ", ".join(f"{skew:g}" for skew, _ in fit["used"])
    print(f"zero-skew level (extracted): {fit['floor']:.2f} dBc; the measure's floor there "
          f"{sweep[0.0]['leak_floor_dbc']:.2f} dBc")
    print(f"slope: {fit['slope']:.2f} dB per decade of skew, fitted on {points} fF "
          f"(>= {ABOVE_FLOOR_DB:g} dB over the zero-skew level; largest residual {fit['spread']:.2f} dB)")
    print(f"budget: 1 fF of uncancelled coupling from bp into a costs {fit['at_1ff']:.2f} dBc "
          f"({LEAK_LIMIT_DBC - fit['at_1ff']:.2f} dB under the -30 dBc row at 1 fF); "
          f"the row is reached at {fit['limit_ff']:.2f} fF")
    print(f"  the zero-skew level stands as {fit['floor_ff'] * 1e3:.2f} aF of coupling, at most")
    bought = nodummy["leak_dbc"] - schematic["leak_dbc"]
    print(f"dummies (schematic): {schematic['leak_dbc']:.2f} dBc with SC and SD, {nodummy['leak_dbc']:.2f} dBc "
          f"without: {bought:.2f} dB bought, at {20 * np.log10(nodummy['amp_mv'] / schematic['amp_mv']):.2f} dB "
          f"of pulse amplitude ({schematic['amp_mv']:.2f} against {nodummy['amp_mv']:.2f} mV)")
    print(f"  without them the schematic reads as the extracted core with {skew_for(fit, nodummy['leak_dbc']):.3f} fF of skew")


def draw(plt, sweep, nodummy, fit):
    fig, axis = plt.subplots(figsize=SIZE)
    skews = [skew for skew in sweep if skew > 0]
    leaks = [sweep[skew]["leak_dbc"] for skew in skews]
    axis.semilogx(skews, leaks, "o", color="C0", ms=4, label="extracted core, leak_dbc")
    for skew, leak in zip(skews, leaks):
        axis.annotate(f"{leak:.1f}", (skew, leak), textcoords="offset points", xytext=(6, -9), fontsize=6)
    line = np.array([skews[0] / 2, skews[-1] * 4])
    axis.semilogx(line, fit["at_1ff"] + fit["slope"] * np.log10(line), "-", color="C0", lw=0.7, alpha=0.6,
                  label=f"fit: {fit['slope']:.1f} dB/decade, {fit['at_1ff']:.1f} dBc at 1 fF")
    axis.axhline(LEAK_LIMIT_DBC, color="C3", lw=1.0, label="limit, -30 dBc")
    axis.fill_between(line, LEAK_LIMIT_DBC, 0, color="C3", alpha=0.08)
    axis.axhline(nodummy["leak_dbc"], color="C1", ls="-.", lw=1.0,
                 label=f"schematic without SC, SD: {nodummy['leak_dbc']:.1f} dBc")
    axis.axhline(fit["floor"], color="0.4", ls="--", lw=0.9,
                 label=f"floor: extracted, no skew, {fit['floor']:.1f} dBc")
    axis.set_xlim(*line)
    axis.set_ylim(fit["floor"] - 8, LEAK_LIMIT_DBC + 5)
    axis.set_xlabel("uncancelled coupling bp to a, skew (fF)", fontsize=8)
    axis.set_ylabel("leakage (dBc)", fontsize=8)
    axis.tick_params(labelsize=7)
    axis.grid(alpha=0.3, which="both")
    axis.legend(fontsize=6, loc="upper left", bbox_to_anchor=(0.0, 0.9), framealpha=0.9)
    axis.set_title("gated-off carrier against uncancelled coupling, tt (make cancellation)", fontsize=9)
    fig.tight_layout()
    return fig


def main():
    if len(sys.argv) != 2:
        sys.exit("usage: cancellation.py BUILD_FOLDER (build/cancellation)")
    base = pathlib.Path(sys.argv[1]).resolve()
    sweep, schematic, nodummy = load(base)
    fit = analyse(sweep)
    report(sweep, schematic, nodummy, fit)

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    fig = draw(plt, sweep, nodummy, fit)
    fig.savefig(PNG, dpi=DPI, metadata={"Software": None})
    plt.close(fig)
    print(f"{shown(PNG)}: {PNG.stat().st_size // 1024} kB")


if __name__ == "__main__":
    try:
        main()
    except CancelError as error:
        sys.exit(f"cancellation: {error}")
