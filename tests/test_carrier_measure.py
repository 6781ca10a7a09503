import pathlib
import re
import shutil
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASE = ROOT / "tests/cases/carrier_measure.sp"
BENCH = ROOT / "benches/core.sp"
REMOVAL = re.compile(r"(?ms)^  \* baseband: .*?^  let rs = .*?$")


@pytest.fixture(scope="module")
def figures(tmp_path_factory):
    # no ngspice is a failure, not a skip
    assert shutil.which("ngspice"), "ngspice is not installed"
    folder = tmp_path_factory.mktemp("carrier")
    run = subprocess.run(["ngspice", "-b", str(CASE)], cwd=folder, capture_output=True, text=True, timeout=120)
    assert run.returncode == 0, run.stderr
    return {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", run.stdout)}


def test_the_case_runs_the_bench_code():
    case = REMOVAL.search(CASE.read_text())
    assert case and case[0] in BENCH.read_text()


@pytest.mark.parametrize("name", ["decay_tau05_dbc", "decay_tau1_dbc", "decay_tau2_dbc"])
def test_a_decaying_step_reads_no_carrier(figures, name):
    assert figures[name] <= -80


@pytest.mark.parametrize("name", ["tone30_dbc", "tone120_dbc"])
def test_a_tone_reads_its_level(figures, name):
    assert abs(figures[name] + 60) <= 0.5


def test_the_window_reading_takes_the_decay_for_carrier(figures):
    assert figures["window_tau1_dbc"] > -50
