# ==========================================================================
# test_merge_fingers.py  parallel fingers folded into nf devices
# ==========================================================================

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

spec = importlib.util.spec_from_file_location("merge_fingers", ROOT / "layout" / "merge_fingers.py")
merge_fingers = importlib.util.module_from_spec(spec)
spec.loader.exec_module(merge_fingers)


def devices(lines):
    found = {}
    for line in lines:
        if line.startswith("X"):
            words = line.split()
            params = dict(word.split("=") for word in words[6:])
            found[words[0]] = (words[1:5], params)
    return found


def test_fingers_become_one_device():
    lines = (CASES / "merge_fingers.spice").read_text().splitlines()
    merged, folded = merge_fingers.merge(lines)
    found = devices(merged)
    assert folded == 2
    assert set(found) == {"X0", "X1", "X4"}
    terminals, params = found["X1"]
    assert terminals == ["q", "qb", "vss", "vss"]
    assert params["nf"] == "3"
    assert float(params["w"]) == pytest.approx(3.0)
    # X2 is mirrored, so its source area counts as drain area
    assert float(params["ad"]) == pytest.approx(0.295 + 0.15 + 0.15)
    assert float(params["as"]) == pytest.approx(0.15 + 0.15 + 0.4)
    assert float(params["pd"]) == pytest.approx(2.59 + 1.3 + 1.3)
    assert float(params["ps"]) == pytest.approx(1.3 + 1.3 + 3.0)


def test_other_widths_and_lines_stay():
    lines = (CASES / "merge_fingers.spice").read_text().splitlines()
    merged, _ = merge_fingers.merge(lines)
    found = devices(merged)
    assert "nf" not in found["X0"][1]
    assert "nf" not in found["X4"][1]
    assert float(found["X4"][1]["w"]) == pytest.approx(2.0)
    assert "C0 q vss 1.5e-16" in merged
    assert merged[-1] == ".ends"


def test_order_of_fingers_does_not_matter():
    lines = (CASES / "merge_fingers.spice").read_text().splitlines()
    swapped = lines[:3] + [lines[4], lines[3]] + lines[5:]
    def q_side(found):
        terminals, params = next(d for d in found.values() if d[1].get("nf") == "3")
        drain = terminals[0] == "q"
        return (float(params["ad" if drain else "as"]), float(params["pd" if drain else "ps"]),
                float(params["w"]))

    first = q_side(devices(merge_fingers.merge(lines)[0]))
    second = q_side(devices(merge_fingers.merge(swapped)[0]))
    assert second == pytest.approx(first)
    assert first[0] == pytest.approx(0.295 + 0.15 + 0.15)


def test_missing_width_fails():
    lines = ["X1 q qb vss vss sky130_fd_pr__nfet_01v8 ad=0.3 pd=2.6 as=0.15 ps=1.3 l=0.18"]
    with pytest.raises(merge_fingers.NetlistError):
        merge_fingers.merge(lines)


def test_garbled_value_fails():
    lines = ["X1 q qb vss vss sky130_fd_pr__nfet_01v8 ad=0.3 pd=2.6 as=abc ps=1.3 w=1 l=0.18"]
    with pytest.raises(merge_fingers.NetlistError):
        merge_fingers.merge(lines)


def test_netlist_without_subcircuit_fails(tmp_path):
    source = tmp_path / "empty.spice"
    source.write_text("* nothing\n")
    with pytest.raises(merge_fingers.NetlistError):
        merge_fingers.main(["merge_fingers.py", str(source), str(tmp_path / "out.spice")])
