import subprocess
import sys
from pathlib import Path

import pytest

from model import flow_reports
from model.flow_reports import ReportError

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases" / "flow"


# routing DRC

def test_clean_route_has_no_markers():
    assert flow_reports.route_drc_count(CASES / "route_drc_clean.rpt") == 0


def test_route_markers_are_counted():
    assert flow_reports.route_drc_count(CASES / "route_drc_three.rpt") == 3


@pytest.mark.parametrize("name", ["route_drc_garbled.rpt", "route_drc_no_bbox.rpt", "missing.rpt"])
def test_route_drc_refuses_bad_report(name):
    with pytest.raises(ReportError):
        flow_reports.route_drc_count(CASES / name)


# antennas

def test_antenna_count_is_the_last_check():
    assert flow_reports.antenna_count(CASES / "route_log.log") == 2


@pytest.mark.parametrize("name", ["route_log_garbled.log", "route_log_unchecked.log", "missing.log"])
def test_antenna_count_refuses_bad_log(name):
    with pytest.raises(ReportError):
        flow_reports.antenna_count(CASES / name)


# final report counts

def test_finish_counts():
    counts = flow_reports.finish_violation_counts(CASES / "finish.rpt")
    assert counts == {"max slew": 2, "max fanout": 0, "max cap": 1, "setup": 0, "hold": 5}


@pytest.mark.parametrize("name", ["finish_garbled.rpt", "finish_no_hold.rpt", "missing.rpt"])
def test_finish_counts_refuse_bad_report(name):
    with pytest.raises(ReportError):
        flow_reports.finish_violation_counts(CASES / name)


# slack of each corner

def test_corner_slacks_are_read_with_their_sign():
    slacks = flow_reports.corner_slacks(CASES / "corners_slow_worse.rpt")
    assert slacks["slow"]["setup"] == pytest.approx(-0.4120, abs=1e-4)
    assert slacks["slow"]["hold"] == pytest.approx(0.0385, abs=1e-4)
    assert slacks["fast"]["setup"] == pytest.approx(4.2314, abs=1e-4)
    assert slacks["fast"]["hold"] == pytest.approx(0.1644, abs=1e-4)


def test_section_order_does_not_matter():
    slacks = flow_reports.corner_slacks(CASES / "corners_fast_first.rpt")
    assert slacks["slow"] == pytest.approx({"setup": 2.3322, "hold": 0.2678}, abs=1e-4)
    assert slacks["fast"] == pytest.approx({"setup": 4.2314, "hold": 0.1644}, abs=1e-4)


@pytest.mark.parametrize("name, setup, hold", [
    ("corners_slow_worse.rpt", -0.4120, 0.0385),
    ("corners_fast_worse.rpt", 1.1075, -0.0730),
])
def test_worst_over_corners(name, setup, hold):
    worst = flow_reports.worst_slacks(flow_reports.corner_slacks(CASES / name))
    assert worst == pytest.approx((setup, hold), abs=1e-4)


@pytest.mark.parametrize("name", [
    "corners_no_fast.rpt",
    "corners_garbled.rpt",
    "corners_no_hold.rpt",
    "corners_unconstrained.rpt",
    "missing.rpt",
])
def test_corner_slacks_refuse_bad_report(name):
    with pytest.raises(ReportError):
        flow_reports.corner_slacks(CASES / name)


# the bench itself

def run_bench(tmp_path, script):
    """The bench with a stand-in flow script, in a copy of the project's bench and readers."""
    for part in ("benches/flow.py", "model/__init__.py", "model/flow_reports.py"):
        (tmp_path / part).parent.mkdir(parents=True, exist_ok=True)
        (tmp_path / part).write_text((ROOT / part).read_text())
    (tmp_path / "flow").mkdir()
    (tmp_path / "flow" / "run.sh").write_text(script)
    work = tmp_path / "work"
    return subprocess.run([sys.executable, str(tmp_path / "benches" / "flow.py")], cwd=tmp_path,
                          env={"PATH": "/usr/bin:/bin", "SIGNOFF_DIR": str(work)},
                          capture_output=True, text=True)


def test_bench_fails_on_a_failed_flow_step(tmp_path):
    result = run_bench(tmp_path, "echo '[ERROR GPL-0302] placement failed'\nexit 2\n")
    assert result.returncode != 0
    assert result.stderr.count("\n") == 1
    assert "exit 2" in result.stderr and "GPL-0302" in result.stderr
    assert " = " not in result.stdout


def test_bench_fails_on_a_missing_report(tmp_path):
    result = run_bench(tmp_path, "exit 0\n")
    assert result.returncode != 0
    assert result.stderr.count("\n") == 1
    assert "5_route_drc.rpt does not exist" in result.stderr


def test_bench_prints_the_worst_of_both_corners(tmp_path):
    stage = "sky130hd/pontune_cal/base"
    script = f"""set -e
mkdir -p "$1/reports/{stage}" "$1/logs/{stage}"
cp {CASES}/route_drc_three.rpt "$1/reports/{stage}/5_route_drc.rpt"
cp {CASES}/route_log.log "$1/logs/{stage}/5_2_route.log"
cp {CASES}/finish.rpt "$1/reports/{stage}/6_finish.rpt"
cp {CASES}/corners_fast_worse.rpt "$1/reports/{stage}/6_finish_corners.rpt"
"""
    result = run_bench(tmp_path, script)
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines() if " = " in line)
    assert figures == {"violations": "13", "setup_slack_ns": "1.1075", "hold_slack_ns": "-0.0730"}
