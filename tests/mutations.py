"""Planted faults in the measurement code, each on a copy: the tests must fail on every one.

Each patch of tests/faults/measure/ changes benches/measure.py or benches/core.sp in a copy of benches/ and
tests/ in a temporary folder, and the whole suite runs there, one copy at a time (the suite runs two
ngspice at once); the product is never changed. Run with `make mutations`; it prints each patch with
caught (and the first test that failed) or survived, and exits non-zero if any survived or did not
apply, or if the unchanged copy fails.
"""

import os
import pathlib
import re
import shutil
import subprocess
import sys
import tempfile

ROOT = pathlib.Path(__file__).resolve().parents[1]

FAULTS = ROOT / "tests/faults/measure"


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


def about(patch):
    """The patch's own account of its bug, from its first line."""
    first = patch.read_text().splitlines()[0]
    return first.removeprefix("# deliberate test bug: ").rstrip(".")


def trial(patch):
    key = patch.stem if patch else None
    with tempfile.TemporaryDirectory() as name:
        folder = pathlib.Path(name)
        copy_tree(folder)
        if patch is not None:
            done = subprocess.run(["patch", "-p1", "--batch", "--no-backup-if-mismatch", "-i", str(patch)],
                                  cwd=folder, capture_output=True, text=True)
            if done.returncode:
                return key, about(patch), "not applied", done.stdout.strip()[-200:]
        code, last = run_suite(folder)
    if patch is None:
        return key, "unchanged copy", "passed" if code == 0 else "failed", last
    # pytest's 1 is a failed test; anything else (a collection error, an interrupt) is no test's catch
    return key, about(patch), {0: "survived", 1: "caught"}.get(code, f"error {code}"), last


def main():
    patches = sorted(FAULTS.glob("*.patch"))
    if not patches:
        print(f"no patch in {FAULTS}")
        return 1
    base = trial(None)
    print(f"-  {base[1]}: {base[2]} ({base[3]})", flush=True)
    if base[2] != "passed":
        return 1
    results = []
    for patch in patches:
        results.append(trial(patch))
        key, about, verdict, last = results[-1]
        print(f"{key}  {about}: {verdict} ({last})", flush=True)
    return 0 if all(verdict == "caught" for _, _, verdict, _ in results) else 1


if __name__ == "__main__":
    sys.exit(main())
