import pathlib
import shutil
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import flow  # noqa: E402

CASE = ROOT / "tests/cases/flow_route"


def place(tmp_path):
    shutil.copytree(CASE, tmp_path / "route")
    return {"logs": tmp_path / "route/logs", "reports": tmp_path / "route/reports"}


def test_route_counts_taken_from_the_last_pass(tmp_path):
    assert flow.violations(place(tmp_path)) == 0


def test_route_counts_add_drc_and_antenna(tmp_path):
    where = place(tmp_path)
    log = where["logs"] / "5_2_route.log"
    log.write_text(log.read_text().replace("Number of violations = 0.", "Number of violations = 2.")
                   .replace("Found 0 net violations", "Found 1 net violations"))
    (where["logs"] / "5_2_route.json").write_text(
        '{"detailedroute__route__drc_errors": 2, "detailedroute__antenna__violating__nets": 1}')
    (where["reports"] / "5_route_drc.rpt").write_text("violation type: Short\nviolation type: Cut spacing\n")
    assert flow.violations(where) == 3


def test_route_without_antenna_check_fails(tmp_path):
    where = place(tmp_path)
    log = where["logs"] / "5_2_route.log"
    log.write_text("".join(line for line in log.read_text().splitlines(True) if "ANT-0002" not in line))
    with pytest.raises(flow.Failed):
        flow.violations(where)


def test_route_counts_that_disagree_fail(tmp_path):
    where = place(tmp_path)
    (where["reports"] / "5_route_drc.rpt").write_text("violation type: Short\n")
    with pytest.raises(flow.Failed):
        flow.violations(where)


def test_route_without_log_fails(tmp_path):
    where = place(tmp_path)
    (where["logs"] / "5_2_route.log").unlink()
    with pytest.raises(flow.Failed):
        flow.violations(where)


def test_garbled_metrics_fail(tmp_path):
    where = place(tmp_path)
    (where["logs"] / "5_2_route.json").write_text("{not json")
    with pytest.raises(flow.Failed):
        flow.violations(where)
