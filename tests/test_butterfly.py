# ==========================================================================
# test_butterfly.py  known answers for the cell margin code
# ==========================================================================

import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "harness" / "butterfly.py"
sys.path.insert(0, str(SCRIPT.parent))

import butterfly  # noqa: E402
from butterfly import CurveError  # noqa: E402

SWEEP = [step / 100 for step in range(101)]


# --------------------------------------------------------------------------
# Piecewise-linear cells
# --------------------------------------------------------------------------
# An inverter holds its output high below input `start`, falls linearly to
# `low` at input `end` and stays there. Its kinks lie on the sweep grid, so
# linear interpolation of the curves is exact.

def inverter(start, end, low=0.0):
    def output(level):
        if level <= start:
            return 1.0
        if level >= end:
            return low
        return 1.0 + (low - 1.0) * (level - start) / (end - start)
    return output


def curves(right, left):
    """Sweeps of a cell whose inverters drive qb = right(q) and q = left(qb)."""
    q_forced = (SWEEP, [right(q) for q in SWEEP])
    qb_forced = ([left(qb) for qb in SWEEP], SWEEP)
    return q_forced, qb_forced


def run(*arguments):
    environment = dict(os.environ, SIGNOFF_DIR=str(CASES))
    return subprocess.run([sys.executable, str(SCRIPT), *arguments],
                          capture_output=True, text=True, env=environment)


# --------------------------------------------------------------------------
# Static noise margin
# --------------------------------------------------------------------------

def test_symmetric_cell():
    # gain 5 between 0.3 and 0.5: side 0.5 * (5 - 1) / (5 + 1) = 1/3
    cell = inverter(0.3, 0.5)
    margin, lobe_zero, lobe_one = butterfly.static_noise_margin(*curves(cell, cell))
    assert margin == pytest.approx(1 / 3, abs=1e-9)
    assert lobe_zero == pytest.approx(1 / 3, abs=1e-9)
    assert lobe_one == pytest.approx(1 / 3, abs=1e-9)


def test_nearly_ideal_cell():
    # gain 50: 0.51 * 49 / 51 = 0.49, near half the supply
    cell = inverter(0.49, 0.51)
    margin, _, _ = butterfly.static_noise_margin(*curves(cell, cell))
    assert margin == pytest.approx(0.49, abs=1e-9)


@pytest.mark.parametrize("right, left, lobes", [
    (inverter(0.2, 0.4), inverter(0.3, 0.5), (0.25, 0.35)),
    (inverter(0.3, 0.5), inverter(0.2, 0.4), (0.35, 0.25)),
])
def test_smaller_lobe_in_either_order(right, left, lobes):
    margin, lobe_zero, lobe_one = butterfly.static_noise_margin(*curves(right, left))
    assert (lobe_zero, lobe_one) == pytest.approx(lobes, abs=1e-9)
    assert margin == pytest.approx(0.25, abs=1e-9)


def test_monostable_cell_is_negative():
    # q never falls below 0.35, past the other inverter's threshold of 0.3
    right = inverter(0.2, 0.4)
    left = inverter(0.3, 0.5, low=0.35)
    margin, lobe_zero, lobe_one = butterfly.static_noise_margin(*curves(right, left))
    assert lobe_zero == pytest.approx(-1 / 24, abs=1e-9)
    assert lobe_one > 0.3
    assert margin == pytest.approx(-1 / 24, abs=1e-9)


def test_swapped_curves_fail():
    q_forced, qb_forced = curves(inverter(0.2, 0.4), inverter(0.3, 0.5))
    with pytest.raises(CurveError):
        butterfly.static_noise_margin(qb_forced, q_forced)


def test_short_sweep_fails():
    q_forced, qb_forced = curves(inverter(0.3, 0.5), inverter(0.3, 0.5))
    cut = (q_forced[0][:70], q_forced[1][:70])
    with pytest.raises(CurveError):
        butterfly.static_noise_margin(cut, qb_forced)


# --------------------------------------------------------------------------
# Write trip
# --------------------------------------------------------------------------
# bl steps down 0.1 V at a time, is restored, then blb does the same. The
# cell flips between two steps, so each trip is the midpoint of that step.

def write_run(trip_bl, trip_blb, supply=1.8):
    ramp = [supply - step / 10 for step in range(23)]
    bl, blb, q = [], [], []
    state = supply
    for level in ramp:
        if level < trip_bl:
            state = 0.0
        bl.append(level)
        blb.append(supply)
        q.append(state)
    for level in ramp:
        if level < trip_blb:
            state = supply
        bl.append(supply)
        blb.append(level)
        q.append(state)
    qb = [supply - level for level in q]
    return bl, blb, q, qb


@pytest.mark.parametrize("trip_bl, trip_blb, trips", [
    (0.52, 0.63, (0.55, 0.65)),
    (0.63, 0.52, (0.65, 0.55)),
])
def test_write_takes_the_harder_side(trip_bl, trip_blb, trips):
    margin, on_bl, on_blb = butterfly.write_trips(*write_run(trip_bl, trip_blb))
    assert (on_bl, on_blb) == pytest.approx(trips, abs=1e-9)
    assert margin == pytest.approx(0.55, abs=1e-9)


def test_write_below_ground_is_negative():
    margin, _, _ = butterfly.write_trips(*write_run(-0.12, 0.63))
    assert margin == pytest.approx(-0.15, abs=1e-9)


def test_unwritten_cell_fails():
    with pytest.raises(CurveError):
        butterfly.write_trips(*write_run(-0.5, 0.63))


def test_wrong_start_fails():
    bl, blb, q, qb = write_run(0.52, 0.63)
    with pytest.raises(CurveError):
        butterfly.write_trips(bl, blb, qb, q)


# --------------------------------------------------------------------------
# Files and command line
# --------------------------------------------------------------------------

def test_snm_from_files():
    done = run("snm", "butterfly_q.txt", "butterfly_qb.txt")
    assert done.returncode == 0, done.stderr
    assert "margin_mv = 333.33" in done.stdout.splitlines()


@pytest.mark.parametrize("curve", ["write_curve.txt", "write_curve_extracted.txt"])
def test_write_from_file(curve):
    done = run("write", curve)
    assert done.returncode == 0, done.stderr
    assert "margin_mv = 550.00" in done.stdout.splitlines()
    assert "trip_blb_mv = 650.00" in done.stdout.splitlines()


def test_node_names_do_not_run_together():
    table = {"v(xcol.xcell0_qb)": [1.0], "v(xcol.xcell0_q)": [0.0], "v(xcol.blb)": [2.0]}
    assert butterfly.column(table, "q") == [0.0]
    assert butterfly.column(table, "qb") == [1.0]
    with pytest.raises(butterfly.CurveError):
        butterfly.column(table, "bl")


@pytest.mark.parametrize("arguments", [
    ("snm", "butterfly_q.txt", "no_such_curve.txt"),
    ("snm", "butterfly_q.txt", "butterfly_short_row.txt"),
    ("snm", "butterfly_not_number.txt", "butterfly_qb.txt"),
    ("snm", "butterfly_qb.txt", "butterfly_q.txt"),
    ("write", "butterfly_q.txt"),
    ("snm", "butterfly_q.txt"),
])
def test_bad_input_prints_no_figure(arguments):
    done = run(*arguments)
    assert done.returncode != 0
    assert "=" not in done.stdout
