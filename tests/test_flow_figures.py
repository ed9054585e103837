# ==========================================================================
# test_flow_figures.py  figures of the routed self-test from its reports
# ==========================================================================

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "flow" / "flow_figures.py"
sys.path.insert(0, str(SCRIPT.parent))

import flow_figures  # noqa: E402
from flow_figures import ReportError  # noqa: E402

SLOW = CASES / "flow_timing_slow.log"
FAST = CASES / "flow_timing_fast.log"
NEGATIVE = CASES / "flow_timing_negative.log"
DRC_THREE = CASES / "flow_drc_three.rpt"
DRC_EMPTY = CASES / "flow_drc_empty.rpt"
ROUTE = CASES / "flow_route.log"
ROUTE_CLEAN = CASES / "flow_route_clean.log"


def run(*arguments):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)],
                          capture_output=True, text=True)


# --------------------------------------------------------------------------
# Timing logs
# --------------------------------------------------------------------------

def test_corner_slacks_are_read_with_their_sign():
    assert flow_figures.corner_slacks(SLOW) == (7.1699, 0.4364)
    assert flow_figures.corner_slacks(NEGATIVE) == (-0.4321, 0.12)


def test_electrical_violations_add_up():
    assert flow_figures.electrical_violations(SLOW) == 0
    assert flow_figures.electrical_violations(NEGATIVE) == 7


@pytest.mark.parametrize("order", [(SLOW, FAST), (FAST, SLOW)])
def test_worst_slack_of_either_corner_in_either_order(order):
    # setup is worst at the slow corner and hold at the fast one
    result = flow_figures.figures(order, DRC_EMPTY, ROUTE_CLEAN)
    assert result["setup_slack_ns"] == 7.1699
    assert result["hold_slack_ns"] == 0.1058


@pytest.mark.parametrize("order", [(SLOW, NEGATIVE), (NEGATIVE, SLOW)])
def test_negative_slack_stays_negative(order):
    result = flow_figures.figures(order, DRC_EMPTY, ROUTE_CLEAN)
    assert result["setup_slack_ns"] == -0.4321
    assert result["hold_slack_ns"] == 0.12


# --------------------------------------------------------------------------
# Routing reports
# --------------------------------------------------------------------------

def test_drc_report_counts_each_violation_once():
    assert flow_figures.drc_violations(DRC_THREE) == 3
    assert flow_figures.drc_violations(DRC_EMPTY) == 0


def test_route_check_adds_antennas_and_unrouted_nets():
    assert flow_figures.route_violations(ROUTE) == 3
    assert flow_figures.route_violations(ROUTE_CLEAN) == 0


def test_violations_sum_every_report():
    # 3 from the router, 2 antennas, 1 unrouted net, 7 electrical
    result = flow_figures.figures([SLOW, NEGATIVE], DRC_THREE, ROUTE)
    assert result["violations"] == 13


def test_script_prints_exactly_the_three_figures():
    result = run("--timing", SLOW, "--timing", FAST, "--drc", DRC_THREE, "--route", ROUTE)
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == [
        "setup_slack_ns = 7.1699",
        "hold_slack_ns = 0.1058",
        "violations = 6",
    ]


# --------------------------------------------------------------------------
# Missing and garbled input
# --------------------------------------------------------------------------

@pytest.mark.parametrize("name", [
    "flow_timing_no_hold.log",
    "flow_timing_garbled.log",
    "flow_timing_unbounded.log",
    "flow_timing_missing.log",
])
def test_bad_timing_log_fails(name):
    with pytest.raises(ReportError):
        flow_figures.corner_slacks(CASES / name)
    result = run("--timing", SLOW, "--timing", CASES / name,
                 "--drc", DRC_EMPTY, "--route", ROUTE_CLEAN)
    assert result.returncode != 0
    assert result.stdout == ""


@pytest.mark.parametrize("name", [
    "flow_drc_cut_short.rpt",
    "flow_drc_garbled.rpt",
    "flow_drc_missing.rpt",
])
def test_bad_drc_report_fails(name):
    with pytest.raises(ReportError):
        flow_figures.drc_violations(CASES / name)
    result = run("--timing", SLOW, "--drc", CASES / name, "--route", ROUTE_CLEAN)
    assert result.returncode != 0
    assert result.stdout == ""


@pytest.mark.parametrize("name", [
    "flow_route_no_unrouted.log",
    "flow_route_garbled.log",
    "flow_route_missing.log",
])
def test_bad_route_check_fails(name):
    with pytest.raises(ReportError):
        flow_figures.route_violations(CASES / name)
    result = run("--timing", SLOW, "--drc", DRC_EMPTY, "--route", CASES / name)
    assert result.returncode != 0
    assert result.stdout == ""


def test_timing_log_with_two_setup_lines_fails(tmp_path):
    doubled = tmp_path / "doubled.log"
    doubled.write_text(SLOW.read_text() + "worst slack max 9.0000\n")
    with pytest.raises(ReportError):
        flow_figures.corner_slacks(doubled)


def test_no_corner_fails():
    with pytest.raises(ReportError):
        flow_figures.figures([], DRC_EMPTY, ROUTE_CLEAN)
