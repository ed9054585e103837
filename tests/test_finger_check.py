# ==========================================================================
# test_finger_check.py  known answers for the pull-down finger count
# ==========================================================================

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "harness" / "finger_check.py"
sys.path.insert(0, str(SCRIPT.parent))

import finger_check  # noqa: E402
from finger_check import NetlistError  # noqa: E402

NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8"


def cell(n, width="1", length="0.18", merged=False):
    """One extracted cell: three fingers a side, access devices and pull-ups."""
    q, qb = f"xcell{n}_q", f"xcell{n}_qb"
    lines = [f"X{n}a {q} wl{n} bl vss {NFET} w=0.42 l=0.18",
             f"X{n}b blb wl{n} {qb} vss {NFET} w=0.42 l=0.18",
             f"X{n}c {q} {qb} vcell vdd {PFET} w=0.42 l=0.3",
             f"X{n}d vcell {q} {qb} vdd {PFET} w=0.42 l=0.3"]
    if merged:
        lines.append(f"X{n}m {q} {qb} vss vss {NFET} w=3 l=0.18")
    else:
        lines += [f"X{n}q{k} {q} {qb} vss vss {NFET} w={width} l={length}" for k in range(3)]
    # the other side written source first, as Magic often does
    lines += [f"X{n}r{k} vss {q} {qb} vss {NFET} w=1 l=0.18" for k in range(3)]
    return lines


def netlist(tmp_path, lines):
    path = tmp_path / "column.spice"
    path.write_text("\n".join([".subckt column vss vdd", *lines, ".ends column", ""]))
    return path


def test_clean_column(tmp_path):
    path = netlist(tmp_path, cell(0) + cell(1))
    assert finger_check.check(path) == {"fingers": 12, "cells": 2, "off_bin": 0}


def test_merged_finger_is_off_bin(tmp_path):
    path = netlist(tmp_path, cell(0) + cell(1, merged=True))
    assert finger_check.check(path) == {"fingers": 10, "cells": 2, "off_bin": 1}


@pytest.mark.parametrize("width, length", [("0.5", "0.18"), ("2", "0.18"), ("1", "0.15"), ("1", "0.36")])
def test_other_sizes_are_off_bin(tmp_path, width, length):
    path = netlist(tmp_path, cell(0, width, length) + cell(1))
    assert finger_check.check(path)["off_bin"] == 3


@pytest.mark.parametrize("width, length", [("1u", "0.18u"), ("1e-06", "1.8e-07"), ("1000n", "180n")])
def test_units(tmp_path, width, length):
    path = netlist(tmp_path, cell(0, width, length))
    assert finger_check.check(path)["off_bin"] == 0


def test_continuation_lines(tmp_path):
    path = netlist(tmp_path, [f"X1 xcell3_q xcell3_qb vss vss {NFET}", "+ w=1 l=0.18"])
    assert finger_check.check(path) == {"fingers": 1, "cells": 1, "off_bin": 0}


def test_no_fingers_fails(tmp_path):
    path = netlist(tmp_path, [f"X1 a b vss vss {NFET} w=1 l=0.18"])
    with pytest.raises(NetlistError):
        finger_check.check(path)


def test_garbled_size_fails(tmp_path):
    path = netlist(tmp_path, [f"X1 xcell0_q xcell0_qb vss vss {NFET} w=one l=0.18"])
    with pytest.raises(NetlistError):
        finger_check.check(path)


def test_missing_size_fails(tmp_path):
    path = netlist(tmp_path, [f"X1 xcell0_q xcell0_qb vss vss {NFET} l=0.18"])
    with pytest.raises(NetlistError):
        finger_check.check(path)


def test_command_prints_figures(tmp_path):
    path = netlist(tmp_path, cell(0))
    done = subprocess.run([sys.executable, str(SCRIPT), str(path)], capture_output=True, text=True)
    assert done.returncode == 0
    assert done.stdout.split("\n")[:3] == ["fingers = 6", "cells = 1", "off_bin = 0"]


def test_command_fails_without_netlist(tmp_path):
    done = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path / "none.spice")], capture_output=True, text=True)
    assert done.returncode == 1
    assert "no such file" in done.stderr
