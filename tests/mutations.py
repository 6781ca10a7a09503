"""Planted faults in the measurement code, each on a copy: the tests must fail on every one.

Each mutation replaces one text of benches/measure.py or benches/core.sp in a copy of benches/ and tests/
in a temporary folder and runs the whole suite there, one copy at a time (the suite runs two ngspice at once); the product is never changed.
Run with `make mutations`; it prints each mutation with caught (and the first test that failed) or
survived, and exits non-zero if any survived or did not apply, or if the unchanged copy fails.
"""

import os
import pathlib
import re
import shutil
import subprocess
import sys
import tempfile

ROOT = pathlib.Path(__file__).resolve().parents[1]

MUTATIONS = [
    ("a", "measure.py: leak_dbc from the first pulse", "benches/measure.py",
     '"leak_dbc": _level_db(max(p["leak"] for p in ordered)),',
     '"leak_dbc": _level_db(ordered[0]["leak"]),'),
    ("b", "measure.py: width_hi_ns as the least", "benches/measure.py",
     '"width_hi_ns": 1e9 * max(p["width"] for p in ordered),',
     '"width_hi_ns": 1e9 * min(p["width"] for p in ordered),'),
    ("c", "measure.py: leak_tail_dbc as the least", "benches/measure.py",
     '"leak_tail_dbc": _level_db(max(p["tail"] for p in ordered)),',
     '"leak_tail_dbc": _level_db(min(p["tail"] for p in ordered)),'),
    ("d", "measure.py: baseband_rise_mv doubled", "benches/measure.py",
     '"baseband_rise_mv": 1e3 * max(',
     '"baseband_rise_mv": 2e3 * max('),
    ("e", "measure.py: baseband_rise_mv read in the 1 ns before the rise", "benches/measure.py",
     "means[(begin >= rise) & (end <= rise + edge_span)]",
     "means[(begin >= rise - edge_span) & (end <= rise)]"),
    ("f", "measure.py: RESIDUE_SPAN_NS doubled", "benches/measure.py",
     "RESIDUE_SPAN_NS = 1.0", "RESIDUE_SPAN_NS = 2.0"),
    ("g", "measure.py: PHASE_SPAN_NS doubled", "benches/measure.py",
     "PHASE_SPAN_NS = 0.5", "PHASE_SPAN_NS = 1.0"),
    ("h", "core.sp: leak_dbc from the first pulse", "benches/core.sp",
     "    if l > leak_all\n", "    if k = 0\n"),
    ("i", "core.sp: baseband_rise_mv doubled", "benches/core.sp",
     "let baseband_rise_mv = bb_rise*1e3", "let baseband_rise_mv = bb_rise*2e3"),
    ("j", "core.sp: leak_tail_dbc from the first pulse", "benches/core.sp",
     "    if ltail > leak_tail\n", "    if k = 0\n"),
    ("k", "core.sp: baseband_rise_mv read in the 1 ns before the rise", "benches/core.sp",
     "    let i0 = floor(tr/dt)\n    while i0 <= floor((tr + 1n)/dt) - n\n",
     "    let i0 = floor((tr - 1n)/dt)\n    while i0 <= floor(tr/dt) - n\n"),
    ("l", "core.sp: residue span doubled", "benches/core.sp",
     "let ires = floor((tr + period - 1n)/dt)", "let ires = floor((tr + period - 2n)/dt)"),
    ("m", "core.sp: phase span doubled", "benches/core.sp",
     "let i1 = floor((tr + 0.25n)/dt)\n    let i2 = i1 + 4*n - 1", "let i1 = floor(tr/dt)\n    let i2 = i1 + 8*n - 1"),
    ("n", "core.sp: leak_floor_dbc from the first pulse", "benches/core.sp",
     "    if lf > leak_floor\n", "    if k = 0\n"),
    ("o", "core.sp: amp_mv from the first pulse", "benches/core.sp",
     "    if peak < amp_lo\n", "    if k = 0\n"),
    ("p", "core.sp: leak_dbc over the first phase offset only", "benches/core.sp",
     "    if l > leak_all\n", "    if l > leak_all + 400*nrun\n"),
    ("q", "core.sp: the rise timed at half height", "benches/core.sp",
     "mean(v(gate)[ia,ib] gt 0.1*vddc)", "mean(v(gate)[ia,ib] gt vddc/2)"),
    ("r", "core.sp: the window from fall + 1 ns, not the tank's next rise", "benches/core.sp",
     "let i0 = floor((ceil((tf + 1n)*fc + cycle) - cycle)*n + 0.5)", "let i0 = ceil((tf + 1n)/dt)"),
    ("s", "core.sp: the window read at quarter-period steps", "benches/core.sp",
     "      let i0 = i0 + n\n    end\n\n    * the window reading before",
     "      let i0 = i0 + n/4\n    end\n\n    * the window reading before"),
]


def copy_tree(folder):
    for name in ("benches", "tests"):
        shutil.copytree(ROOT / name, folder / name, ignore=shutil.ignore_patterns("__pycache__", ".pytest_cache"))


def run_suite(folder):
    """pytest's exit code and the first failed test, or its closing line."""
    env = dict(os.environ, OMP_NUM_THREADS="1", OPENBLAS_NUM_THREADS="1", MKL_NUM_THREADS="1")
    run = subprocess.run([sys.executable, "-m", "pytest", "-q", "-x", "-p", "no:cacheprovider", "tests"],
                         cwd=folder, capture_output=True, text=True, timeout=600, env=env)
    failed = re.findall(r"(?m)^FAILED (\S+)", run.stdout)
    lines = [line for line in run.stdout.splitlines() if line.strip()]
    return run.returncode, failed[0] if failed else (lines[-1] if lines else run.stderr.strip()[-200:])


def trial(mutation):
    key, about, path, old, new = mutation
    with tempfile.TemporaryDirectory() as name:
        folder = pathlib.Path(name)
        copy_tree(folder)
        if key is not None:
            target = folder / path
            text = target.read_text()
            if text.count(old) != 1:
                return key, about, "not applied", f"{text.count(old)} matches of its text"
            target.write_text(text.replace(old, new))
        code, last = run_suite(folder)
    if key is None:
        return key, about, "passed" if code == 0 else "failed", last
    # pytest's 1 is a failed test; anything else (a collection error, an interrupt) is no test's catch
    return key, about, {0: "survived", 1: "caught"}.get(code, f"error {code}"), last


def main():
    base = trial((None, "unchanged copy", None, None, None))
    print(f"-  {base[1]}: {base[2]} ({base[3]})", flush=True)
    if base[2] != "passed":
        return 1
    results = []
    for mutation in MUTATIONS:
        results.append(trial(mutation))
        key, about, verdict, last = results[-1]
        print(f"{key}  {about}: {verdict} ({last})", flush=True)
    return 0 if all(verdict == "caught" for _, _, verdict, _ in results) else 1


if __name__ == "__main__":
    sys.exit(main())
