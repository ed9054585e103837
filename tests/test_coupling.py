# ==========================================================================
# test_coupling.py  known answers for the neighbour bitline coupling
# ==========================================================================

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "harness" / "coupling.py"
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(SCRIPT.parent))

import coupling  # noqa: E402
from coupling import NetlistError  # noqa: E402


def swapped(text):
    """The same netlist with the two nets of every capacitor exchanged."""
    lines = []
    for line in text.splitlines():
        words = line.split()
        if words and words[0].startswith("Cw"):
            words[1], words[2] = words[2], words[1]
            line = " ".join(words)
        lines.append(line)
    return "\n".join(lines) + "\n"


# Totals: xcol0_blb 1.5 + 9 = 10.5 fF, xcol1_bl 1.5 + 8 + 0.5 + 0.2 + 0.1 +
# 0.3 = 10.6 fF. The smaller total is the worse victim.
def test_known_pair():
    values, nets = coupling.check(CASES / "coupling_pair.spice", 1.98)
    assert values["coupling_ff"] == pytest.approx(1.5)
    assert values["victim_ff"] == pytest.approx(10.5)
    assert values["load_ff"] == pytest.approx(12.0)
    assert values["coupling_mv"] == pytest.approx(1000 * 1.98 * 1.5 / 22.5)
    assert values["worst_ff"] == pytest.approx(1.5)
    assert set(nets) == {"xcol0_blb", "xcol1_bl"}


def test_either_order_of_the_nets(tmp_path):
    turned = tmp_path / "turned.spice"
    turned.write_text(swapped((CASES / "coupling_pair.spice").read_text()))
    assert coupling.check(turned, 1.98)[0] == pytest.approx(coupling.check(CASES / "coupling_pair.spice", 1.98)[0])


def test_worst_net_of_the_other_column(tmp_path):
    weak = tmp_path / "weak.spice"
    weak.write_text((CASES / "coupling_pair.spice").read_text().replace("xcol1_bl 1.5e-15", "xcol1_bl 1e-17"))
    values, nets = coupling.check(weak, 1.98)
    assert values["coupling_ff"] == pytest.approx(0.01)
    assert values["worst_ff"] == pytest.approx(0.2)
    assert set(nets) == {"xcol1_bl", "xcol0_xcell0_qb"}


def test_shared_and_own_nets_do_not_count(tmp_path):
    text = (CASES / "coupling_pair.spice").read_text().replace("xcol1_bl 1.5e-15", "xcol1_bl 1e-17")
    text = text.replace("xcol0_xcell0_qb 2e-16", "xcol0_xcell0_qb 1e-18")
    only = tmp_path / "only.spice"
    only.write_text(text)
    values, nets = coupling.check(only, 1.98)
    # wl0 (0.5 fF) is shared and xcol1_blb (0.3 fF) is the victim's own
    assert values["worst_ff"] == pytest.approx(0.1)
    assert set(nets) == {"xcol1_bl", "sel_b0"}


def test_tie_gate_belongs_to_its_column(tmp_path):
    text = (CASES / "coupling_pair.spice").read_text().replace("xcol1_bl 1.5e-15", "xcol1_bl 1e-17")
    text = text.replace(".ends", "Cw9 xcol0_blb tie_b1 4e-16\nCw10 xcol0_blb tie 6e-16\n.ends")
    gate = tmp_path / "gate.spice"
    gate.write_text(text)
    values, nets = coupling.check(gate, 1.98)
    # the shared tie line (0.6 fF) does not count, column 1's tie gate does
    assert values["worst_ff"] == pytest.approx(0.4)
    assert set(nets) == {"xcol0_blb", "tie_b1"}


def test_garbled_value():
    with pytest.raises(NetlistError, match="cannot read the value"):
        coupling.check(CASES / "coupling_garbled.spice", 1.98)


def test_missing_bitline(tmp_path):
    text = "\n".join(line for line in (CASES / "coupling_pair.spice").read_text().splitlines()
                     if "xcol1_bl " not in line + " ")
    missing = tmp_path / "missing.spice"
    missing.write_text(text + "\n")
    with pytest.raises(NetlistError, match="no capacitor on xcol1_bl"):
        coupling.check(missing, 1.98)


def test_no_capacitor(tmp_path):
    empty = tmp_path / "empty.spice"
    empty.write_text(".subckt column_pair vdd vss\n.ends\n")
    with pytest.raises(NetlistError, match="no capacitor"):
        coupling.check(empty, 1.98)


def test_command_line(tmp_path):
    run = subprocess.run([sys.executable, str(SCRIPT), str(CASES / "coupling_pair.spice"), "1.98"],
                         capture_output=True, text=True)
    assert run.returncode == 0
    assert "coupling_mv = 132" in run.stdout
    for bad in ([str(tmp_path / "absent.spice"), "1.98"], [str(CASES / "coupling_pair.spice"), "high"],
                [str(CASES / "coupling_garbled.spice"), "1.98"]):
        assert subprocess.run([sys.executable, str(SCRIPT), *bad], capture_output=True).returncode != 0
