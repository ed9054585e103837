# ==========================================================================
# test_pin_timing.py  known answers for the pin timing measures
# ==========================================================================

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "harness"))

import pin_timing  # noqa: E402
from pin_timing import EDGE_NS, MeasureError  # noqa: E402

NS = 1e-9
VDD = 1.8
TIME = np.linspace(0, 22 * NS, 22001)
CLOCK_PIN_NS = 0.1          # the bench buffer's delay to the CLK pin
REFERENCE_NS = 0.40


# --------------------------------------------------------------------------
# Synthetic waveforms
# --------------------------------------------------------------------------
# Each edge is a 40 ps ramp centred on its crossing time, so every
# crossing lies exactly where it is asked for.

def wave(start, changes):
    points_t, points_v = [0.0], [start]
    level = start
    for at_ns, new in sorted(changes):
        points_t += [(at_ns - 0.02) * NS, (at_ns + 0.02) * NS]
        points_v += [level, new]
        level = new
    points_t.append(TIME[-1])
    points_v.append(level)
    return VDD * np.interp(TIME, points_t, points_v)


def bench(kind, edge, data_ns, delay_ns, extra_q=()):
    """Waves of one tested pin, with its test-edge change at data_ns."""
    value, other = pin_timing.levels(kind, edge)
    clock_at = [edge_ns + CLOCK_PIN_NS for edge_ns in EDGE_NS]
    clock = wave(0, [(t, 1) for t in clock_at] + [(t + 2.5, 0) for t in clock_at])
    data_changes = [(EDGE_NS[0] + 1.5, value), (EDGE_NS[1] + 1.5, other)]
    if kind == "hold":
        data_changes.append((EDGE_NS[2] + 1.5, value))
        data_changes.append((data_ns, other))
    else:
        data_changes.append((data_ns, value))
    q_changes = [(clock_at[0] + REFERENCE_NS, other), (clock_at[1] + REFERENCE_NS, value),
                 (clock_at[2] + REFERENCE_NS, other)]
    if delay_ns is not None:
        q_changes.append((clock_at[3] + delay_ns, value))
    q_changes += list(extra_q)
    return {"time": TIME, "v(clk)": clock, "v(a0)": wave(value, data_changes),
            "v(ar0)": wave(value, q_changes)}


def judge(kind, edge, data_ns, delay_ns, **options):
    return pin_timing.judge(bench(kind, edge, data_ns, delay_ns, **options),
                            "a0", "ar0", kind, edge, VDD)


# --------------------------------------------------------------------------
# Crossings and levels
# --------------------------------------------------------------------------

def test_crossing_of_a_ramp():
    values = np.interp(TIME, [2 * NS, 4 * NS], [0.0, VDD])
    found = pin_timing.crossings(TIME, values, VDD / 2, 0, TIME[-1])
    assert len(found) == 1
    assert found[0][0] == pytest.approx(3 * NS, abs=1e-14)
    assert found[0][1] == 1


def test_falling_crossing_and_window():
    values = np.interp(TIME, [2 * NS, 6 * NS], [VDD, 0.0])
    assert pin_timing.crossings(TIME, values, VDD / 4, 0, TIME[-1])[0][1] == -1
    assert pin_timing.crossings(TIME, values, VDD / 4, 0, 4 * NS) == []


def test_captured_values():
    assert pin_timing.levels("setup", "rise") == (1, 0)
    assert pin_timing.levels("setup", "fall") == (0, 1)
    assert pin_timing.levels("hold", "rise") == (0, 1)
    assert pin_timing.levels("hold", "fall") == (1, 0)


# --------------------------------------------------------------------------
# One capture
# --------------------------------------------------------------------------

@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_setup_known_answer(edge):
    # data 0.3 ns before the clock pin's edge at 17.1 ns
    result = judge("setup", edge, 16.8, 0.42)
    assert result["passed"]
    assert result["constraint_ns"] == pytest.approx(0.30, abs=1e-4)
    assert result["reference_ns"] == pytest.approx(REFERENCE_NS, abs=1e-4)
    assert result["delay_ns"] == pytest.approx(0.42, abs=1e-4)


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_hold_known_answer(edge):
    # data 0.2 ns after the clock pin's edge
    result = judge("hold", edge, 17.3, 0.40)
    assert result["passed"]
    assert result["constraint_ns"] == pytest.approx(0.20, abs=1e-4)


def test_setup_after_the_clock_is_negative():
    result = judge("setup", "rise", 17.15, 0.43)
    assert result["constraint_ns"] == pytest.approx(-0.05, abs=1e-4)


def test_pushout_limit():
    assert judge("setup", "rise", 16.8, 1.09 * REFERENCE_NS)["passed"]
    assert not judge("setup", "rise", 16.8, 1.12 * REFERENCE_NS)["passed"]


def test_no_capture_fails():
    result = judge("setup", "rise", 17.5, None)
    assert not result["passed"]
    assert result["delay_ns"] is None


def test_glitch_fails():
    # Q reaches the value and falls back
    result = judge("hold", "rise", 17.3, 0.40, extra_q=[(18.0, 1)])
    assert not result["passed"]


def test_reference_edge_missing_fails():
    waves = bench("setup", "rise", 16.8, 0.42)
    waves["v(ar0)"] = np.where(TIME > 17.2 * NS, VDD, 0.0)
    with pytest.raises(MeasureError):
        pin_timing.judge(waves, "a0", "ar0", "setup", "rise", VDD)


def test_missing_column_fails():
    waves = bench("setup", "rise", 16.8, 0.42)
    del waves["v(clk)"]
    with pytest.raises(MeasureError):
        pin_timing.judge(waves, "a0", "ar0", "setup", "rise", VDD)


# --------------------------------------------------------------------------
# Worst case
# --------------------------------------------------------------------------

@pytest.mark.parametrize("results", [
    [("ss 1.62 V 0 C", 0.21), ("ss 1.62 V 70 C", 0.34)],
    [("ss 1.62 V 70 C", 0.34), ("ss 1.62 V 0 C", 0.21)],
])
def test_worst_in_either_order(results):
    assert pin_timing.worst(results) == ("ss 1.62 V 70 C", 0.34)


def test_worst_of_negative_values():
    assert pin_timing.worst([("ff", -0.12), ("fs", -0.05)]) == ("fs", -0.05)


def test_worst_of_nothing_fails():
    with pytest.raises(MeasureError):
        pin_timing.worst([])


def test_worst_with_a_missing_value_fails():
    with pytest.raises(MeasureError):
        pin_timing.worst([("tt", 0.2), ("ss", None)])


# --------------------------------------------------------------------------
# Waveform files
# --------------------------------------------------------------------------

def test_waves_round_trip(tmp_path):
    path = tmp_path / "waves.txt"
    path.write_text(" time v(clk)\n 0.0 0.0\n 1e-9 1.8\n 2e-9 1.8\n")
    waves = pin_timing.read_waves(path)
    assert list(waves) == ["time", "v(clk)"]
    assert waves["v(clk)"][1] == pytest.approx(1.8)


def test_missing_waves_fail(tmp_path):
    with pytest.raises(MeasureError):
        pin_timing.read_waves(tmp_path / "waves.txt")


@pytest.mark.parametrize("text", [
    "",
    " time v(clk)\n",
    " time v(clk)\n 0.0 0.0\n 1e-9 nan\n",
    " time v(clk)\n 0.0 0.0\n 1e-9 high\n",
    " time v(clk) v(a0)\n 0.0 0.0\n 1e-9 1.8\n",
    " time v(clk)\n 1e-9 0.0\n 0.0 1.8\n",
])
def test_garbled_waves_fail(tmp_path, text):
    path = tmp_path / "waves.txt"
    path.write_text(text)
    with pytest.raises(MeasureError):
        pin_timing.read_waves(path)


# --------------------------------------------------------------------------
# Netlist from signoff
# --------------------------------------------------------------------------

NETLIST = """* The cells of bench pin_hold
.subckt write_driver dl dlb d db
+ wen vss
.ends write_driver
.subckt sky130_fd_sc_hd__buf_2 A VGND VNB VPB VPWR X
.ends sky130_fd_sc_hd__buf_2
.subckt trimmed a b w=1 l=0.15
.ends trimmed
"""


def test_subcircuit_ports():
    ports = pin_timing.subcircuit_ports(NETLIST)
    assert ports["write_driver"] == ["dl", "dlb", "d", "db", "wen", "vss"]
    assert ports["sky130_fd_sc_hd__buf_2"] == ["A", "VGND", "VNB", "VPB", "VPWR", "X"]
    assert ports["trimmed"] == ["a", "b"]


def test_instance_follows_the_netlist_order():
    ports = {"write_driver": ["wen", "vss", "dl", "dlb", "d", "db"]}
    nets = dict(dl="vdd", dlb="vdd", d="dr0", db="drb0", wen="0", vss="0")
    line = pin_timing.instance(ports, "xwd0", "write_driver", nets)
    assert line == "xwd0 0 0 vdd vdd dr0 drb0 write_driver"


@pytest.mark.parametrize("ports", [
    ["dl", "dlb", "d", "db", "wen", "spare", "vss"],
    ["dl", "dlb", "d", "db", "vss"],
    ["dl", "dlb", "d", "d", "wen", "vss"],
])
def test_instance_with_other_ports_fails(ports):
    nets = dict(dl="vdd", dlb="vdd", d="dr0", db="drb0", wen="0", vss="0")
    with pytest.raises(MeasureError):
        pin_timing.instance({"write_driver": ports}, "xwd0", "write_driver", nets)


def test_instance_of_a_missing_block_fails():
    with pytest.raises(MeasureError):
        pin_timing.instance({}, "xcd", "col_decoder", {"a0": "ar0"})


def test_every_load_block_is_named():
    assert {block for _, block, _ in pin_timing.LOADS} == {"predecoder", "col_decoder",
                                                           "write_driver"}


def test_bench_outside_signoff_fails(monkeypatch):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.setenv(name, "/tmp")
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    with pytest.raises(MeasureError):
        pin_timing.environment()


# --------------------------------------------------------------------------
# Tables of the runs
# --------------------------------------------------------------------------

ROW = dict(kind="hold", corner="ss", vdd=1.62, temp=0.0, pin="a0", edge="rise",
           constraint_ns=0.1344, reference_ns=0.4795, delay_ns=0.5190)


def run_folder(root, bench, name, rows=None):
    folder = root / bench.split("_")[1] / "spec" / bench / name
    folder.mkdir(parents=True)
    (folder / "command.log").write_text("")
    if rows is not None:
        pin_timing.write_rows(folder / pin_timing.ROWS_FILE, rows)
    return folder


def test_rows_round_trip(tmp_path):
    path = tmp_path / "rows.csv"
    pin_timing.write_rows(path, [ROW, dict(ROW, kind="setup", constraint_ns=-0.029)])
    rows = pin_timing.read_rows(path)
    assert len(rows) == 2
    assert rows[0]["constraint_ns"] == pytest.approx(0.1344)
    assert rows[1]["kind"] == "setup" and rows[1]["vdd"] == pytest.approx(1.62)


@pytest.mark.parametrize("text", [
    "",
    ",".join(pin_timing.COLUMNS) + "\n",
    "kind,corner\nhold,ss\n",
    ",".join(pin_timing.COLUMNS) + "\nhold,ss,1.62,0,a0,rise,0.1344,0.4795\n",
    ",".join(pin_timing.COLUMNS) + "\nhold,ss,1.62,0,a0,rise,0.1344,0.4795,0.5190,1\n",
    ",".join(pin_timing.COLUMNS) + "\nhold,ss,1.62,0,a0,rise,nan,0.4795,0.5190\n",
    ",".join(pin_timing.COLUMNS) + "\nhold,ss,1.62,0,a0,rise,short,0.4795,0.5190\n",
    ",".join(pin_timing.COLUMNS) + "\nsetup,ss,1.62,0,a0,up,0.1,0.4,0.5\n",
])
def test_garbled_rows_fail(tmp_path, text):
    path = tmp_path / "rows.csv"
    path.write_text(text)
    with pytest.raises(MeasureError):
        pin_timing.read_rows(path)


def test_gather_and_table(tmp_path):
    run_folder(tmp_path, "pin_hold", "ss_temp_0.0_vdd_1.62", [ROW])
    run_folder(tmp_path, "pin_setup", "ss_temp_0.0_vdd_1.62",
               [dict(ROW, kind="setup", edge="fall", constraint_ns=-0.029)])
    rows = pin_timing.gather(tmp_path)
    assert sorted(row["kind"] for row in rows) == ["hold", "setup"]
    pin_timing.write_table(tmp_path, rows)
    table = (tmp_path / "table.md").read_text()
    assert "| hold | A0 | 0.134 | ss 1.62 V 0 C rise |" in table
    assert "| setup | A0 | -0.029 | ss 1.62 V 0 C fall |" in table


def test_gather_of_a_run_without_its_table_fails(tmp_path):
    run_folder(tmp_path, "pin_hold", "ss_temp_0.0_vdd_1.62", [ROW])
    run_folder(tmp_path, "pin_hold", "ss_temp_70.0_vdd_1.62")
    with pytest.raises(MeasureError):
        pin_timing.gather(tmp_path)


def test_gather_of_no_run_fails(tmp_path):
    with pytest.raises(MeasureError):
        pin_timing.gather(tmp_path)
