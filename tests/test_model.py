# ==========================================================================
# test_model.py  known answers for the Python model of NUNAS
# ==========================================================================

import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "harness"))

import bench  # noqa: E402
import blocks  # noqa: E402
import nunas_model as model  # noqa: E402
from blocks import BlockError  # noqa: E402
from nunas_model import ModelError  # noqa: E402

VDD = 1.8
STAGES = dict(wordline=1.8e-9, bitline=0.1e-9, enable=0.25e-9, sense=0.1e-9, output=0.2e-9)


# --------------------------------------------------------------------------
# Access time
# --------------------------------------------------------------------------

def test_stage_sum():
    assert model.access_time(STAGES) == pytest.approx(2.45e-9, rel=1e-12)


@pytest.mark.parametrize("broken", [{"bitline": float("nan")}, {"sense": -0.1e-9}, {"output": None}])
def test_stage_sum_refuses_a_bad_stage(broken):
    with pytest.raises(ModelError):
        model.access_time({**STAGES, **broken})


def test_stage_sum_needs_every_stage():
    stages = dict(STAGES)
    del stages["enable"]
    with pytest.raises(ModelError):
        model.access_time(stages)


def test_replica_time_with_a_constant_current():
    # (20 fF / 2 cells) * (1.8 - 0.8) V / 100 uA = 100 ps
    bitline = np.linspace(0, VDD, 19)
    time = model.bitline_time(20e-15, 2, 0.8, VDD, bitline, np.full(19, 100e-6))
    assert time == pytest.approx(100e-12, rel=1e-9)


def test_replica_time_with_a_linear_current():
    # I = g * V gives t = C / g * ln(V0 / V1)
    bitline = np.linspace(0.01, VDD, 2000)
    time = model.fall_time(30e-15, 1, bitline, 1e-4 * bitline, VDD, 0.9)
    assert time == pytest.approx(30e-15 / 1e-4 * math.log(2), rel=1e-4)


def test_replica_time_refuses_a_trip_outside_the_swing():
    bitline = np.linspace(0, VDD, 19)
    for trip in (0.0, VDD, 2.0):
        with pytest.raises(ModelError):
            model.bitline_time(20e-15, 2, trip, VDD, bitline, np.full(19, 1e-4))


def test_replica_time_refuses_a_current_that_stops():
    bitline = np.linspace(0, VDD, 19)
    current = np.full(19, 1e-4)
    current[12] = 0.0
    with pytest.raises(ModelError):
        model.bitline_time(20e-15, 2, 0.5, VDD, bitline, current)


def test_split_with_a_constant_current():
    # 100 uA for 200 ps on 40 fF is 0.5 V
    bitline = np.linspace(0, VDD, 181)
    split = model.bitline_split(40e-15, bitline, np.full(181, 100e-6), VDD, 200e-12)
    assert split == pytest.approx(0.5, rel=1e-6)


def test_split_stops_at_the_bottom_of_the_curve():
    bitline = np.linspace(0.1, VDD, 171)
    split = model.bitline_split(40e-15, bitline, np.full(171, 100e-6), VDD, 10e-9)
    assert split == pytest.approx(VDD - 0.1)


@pytest.mark.parametrize("delays, worst", [([1.0, 2.0], 2.0), ([2.0, 1.0], 2.0)])
def test_slowest_output_in_both_orders(delays, worst):
    assert model.slowest(delays) == worst


def test_slowest_refuses_nothing_and_nan():
    with pytest.raises(ModelError):
        model.slowest([])
    with pytest.raises(ModelError):
        model.slowest([1.0, float("nan")])


def test_error_is_unsigned_and_against_the_reference():
    assert model.error_pct(2.2, 2.0) == pytest.approx(10.0)
    assert model.error_pct(1.8, 2.0) == pytest.approx(10.0)
    with pytest.raises(ModelError):
        model.error_pct(2.0, 0.0)


# --------------------------------------------------------------------------
# Retention current
# --------------------------------------------------------------------------

def test_rail_where_the_currents_meet():
    # header 10 - 5 V and column 3 V (pA) meet at 1.25 V
    volts = np.linspace(0.5, VDD, 14)
    rail = model.rail_voltage(volts, 10 - 5 * volts, 3 * volts)
    assert rail == pytest.approx(1.25, abs=1e-9)


def test_rail_with_the_currents_swapped_fails():
    volts = np.linspace(0.5, VDD, 14)
    with pytest.raises(ModelError):
        model.rail_voltage(volts, 3 * volts, 10 - 5 * volts)


def test_rail_of_a_sweep_that_never_crosses_fails():
    volts = np.linspace(0.5, VDD, 14)
    with pytest.raises(ModelError):
        model.rail_voltage(volts, 100 - volts, volts)


def test_rail_of_a_sweep_with_nan_fails():
    volts = np.linspace(0.5, VDD, 14)
    header = 10 - 5 * volts
    header[3] = float("nan")
    with pytest.raises(ModelError):
        model.rail_voltage(volts, header, 3 * volts)


def test_current_at_the_rail_follows_an_exponential():
    volts = np.linspace(1.0, VDD, 9)
    current = 1e-12 * np.exp(volts / 0.1)
    assert model.at_rail(volts, current, 1.35) == pytest.approx(1e-12 * math.exp(13.5), rel=1e-9)
    with pytest.raises(ModelError):
        model.at_rail(volts, current, 0.9)


def test_retention_share():
    retention, full, share = model.retention_share(16, [10e-12, 8e-12], [30e-12, 20e-12, 10e-12])
    assert retention == pytest.approx(288e-12)
    assert full == pytest.approx(960e-12)
    assert share == pytest.approx(30.0)
    with pytest.raises(ModelError):
        model.retention_share(16, [float("nan")], [1e-12])


# --------------------------------------------------------------------------
# Margin spread
# --------------------------------------------------------------------------

def test_lobe_spread_adds_terms_in_quadrature():
    sigma, terms = model.lobe_spread([0.33, 0.28], [0.27, 0.36])
    assert terms == pytest.approx([0.03, -0.04])
    assert sigma == pytest.approx(0.05)


def test_lobe_spread_needs_matching_shifts():
    with pytest.raises(ModelError):
        model.lobe_spread([0.3, 0.3], [0.3])


@pytest.mark.parametrize("first, second", [((0.2, 0.01), (0.5, 0.02)), ((0.5, 0.02), (0.2, 0.01))])
def test_minimum_of_far_apart_lobes_in_both_orders(first, second):
    mean, sigma = model.minimum_moments(*first, *second, 0.0)
    assert mean == pytest.approx(0.2, abs=1e-9)
    assert sigma == pytest.approx(0.01, rel=1e-6)


def test_minimum_of_two_independent_unit_lobes():
    mean, sigma = model.minimum_moments(0.0, 1.0, 0.0, 1.0, 0.0)
    assert mean == pytest.approx(-1 / math.sqrt(math.pi), rel=1e-9)
    assert sigma == pytest.approx(math.sqrt(1 - 1 / math.pi), rel=1e-9)


def test_minimum_of_two_opposite_lobes():
    # min(m + x, m - x) = m - |x|, a folded normal
    mean, sigma = model.minimum_moments(0.3, 0.01, 0.3, 0.01, -1.0)
    assert mean == pytest.approx(0.3 - 0.01 * math.sqrt(2 / math.pi), rel=1e-9)
    assert sigma == pytest.approx(0.01 * math.sqrt(1 - 2 / math.pi), rel=1e-6)


def test_four_sigma():
    assert model.four_sigma(0.300, 0.010) == pytest.approx(0.260)
    with pytest.raises(ModelError):
        model.four_sigma(0.3, -0.01)
    with pytest.raises(ModelError):
        model.four_sigma(float("nan"), 0.01)


def test_correlation_of_opposite_terms():
    assert model.correlation([0.01, -0.02], [-0.01, 0.02], 0.05 ** 0.5 / 10, 0.05 ** 0.5 / 10) == pytest.approx(-1.0)


# --------------------------------------------------------------------------
# Retention yield
# --------------------------------------------------------------------------

def test_cell_failure_of_two_lobes():
    assert model.cell_failure([(0.3, 0.1)]) == pytest.approx(1.3498980e-3, rel=1e-6)
    assert model.cell_failure([(0.3, 0.1), (0.3, 0.1)]) == pytest.approx(2.6997960e-3, rel=1e-6)
    with pytest.raises(ModelError):
        model.cell_failure([(0.3, 0.0)])


def test_tail_far_out():
    assert model.log10_normal_tail(3.0) == pytest.approx(math.log10(1.3498980e-3), rel=1e-6)
    assert model.log10_normal_tail(40.0) == pytest.approx(-349.437, abs=2e-3)
    assert model.log10_normal_tail(35.0) == pytest.approx(math.log10(model.normal_cdf(-35.0)), abs=1e-4)


def test_cell_and_array_failure_far_out():
    one = model.log10_normal_tail(40.0)
    assert model.log10_cell_failure([(0.4, 0.01), (0.4, 0.01)]) == pytest.approx(one + math.log10(2))
    assert model.log10_cell_failure([(0.4, 0.01), (0.8, 0.01)]) == pytest.approx(one)
    assert model.log10_array_failure(-300.0, 1 << 20) == pytest.approx(-300 + 20 * math.log10(2))
    assert model.log10_array_failure(-6.0, 256) == pytest.approx(math.log10(model.array_failure(1e-6, 256)))


def test_array_failure():
    assert model.array_failure(1e-6, 256) == pytest.approx(1 - (1 - 1e-6) ** 256, rel=1e-9)
    assert model.array_failure(1e-20, 1 << 20) == pytest.approx(1.048576e-14, rel=1e-6)
    with pytest.raises(ModelError):
        model.array_failure(1.5, 256)


# --------------------------------------------------------------------------
# Block decks and their reading
# --------------------------------------------------------------------------

def test_echoed_figures():
    found = blocks.echoed("c_bitline = 3.2e-14\nnoise\nc_replica = 2.1e-14\n", ["c_bitline"])
    assert found["c_bitline"] == pytest.approx(3.2e-14)


@pytest.mark.parametrize("text", ["c_replica = 2e-14\n", "c_bitline = nan\n", ""])
def test_echoed_figure_missing_or_nan_fails(text):
    with pytest.raises(BlockError):
        blocks.echoed(text, ["c_bitline"])


def test_wave_table_with_nan_fails():
    with pytest.raises(BlockError):
        blocks.read_table(CASES / "model_path.txt")


def test_wave_table_missing_fails(tmp_path):
    with pytest.raises(BlockError):
        blocks.read_table(tmp_path / "path.txt")


@pytest.mark.parametrize("rising, expected", [(True, 1.05e-9), (False, 2.5e-9)])
def test_crossing_in_each_direction(rising, expected):
    time = np.array([0.0, 1.0e-9, 1.1e-9, 2.0e-9, 3.0e-9])
    wave = np.array([0.0, 0.0, 1.8, 1.8, 0.0])
    assert blocks.crossing(time, wave, 0.9, 0.0, rising=rising) == pytest.approx(expected)


def test_crossing_that_never_comes():
    time = np.linspace(0, 1e-9, 11)
    assert blocks.crossing(time, np.zeros(11), 0.9, 0.0) is None


def test_cell_devices_and_their_sizes():
    devices = blocks.cell_devices(CASES / "model_cells.spice")
    assert [d[0] for d in devices] == ["xpul", "xpur", "xpdl", "xpdr", "xaxl", "xaxr"]
    assert devices[0][1] == "sky130_fd_pr__pfet_01v8"
    assert devices[2][2] == devices[3][2] != devices[4][2]


def test_cell_with_a_device_missing_fails(tmp_path):
    text = (CASES / "model_cells.spice").read_text().replace("xaxr", "* xaxr")
    (tmp_path / "cells.spice").write_text(text)
    with pytest.raises(BlockError):
        blocks.cell_devices(tmp_path / "cells.spice")


def test_mismatch_header_switches_mismatch_on(tmp_path):
    text = blocks.mismatch_header(CASES / "model_header.spice")
    assert ".param MC_MM_SWITCH=1" in text and "MC_MM_SWITCH=0" not in text
    (tmp_path / "header.spice").write_text(text.replace(".param MC_MM_SWITCH=1\n", ""))
    with pytest.raises(BlockError):
        blocks.mismatch_header(tmp_path / "header.spice")


def test_wire_loads_of_the_array():
    assert blocks.wire_load(ROOT, "wl0") == pytest.approx(9e-15)
    with pytest.raises(BlockError):
        blocks.wire_load(ROOT, "nothing")


# --------------------------------------------------------------------------
# Command bench
# --------------------------------------------------------------------------

def path_table(sq_times, q_times, data=0b0101):
    """Waves of the read path with each event a 10 ps ramp."""
    time = np.linspace(0, 6e-9, 6001)

    def ramp(at, rising=True):
        wave = np.clip((time - at) / 10e-12 + 0.5, 0, 1) * VDD
        return wave if rising else VDD - wave

    table = {"time": time, "v(clk)": ramp(1e-9)}
    for name, at in (("xctrl.go", 1.3e-9), ("wlen", 2.4e-9), ("pa0", 2.5e-9), ("wl0", 2.7e-9),
                     ("xctrl.rwl", 2.6e-9), ("xctrl.rdet", 2.8e-9), ("sae", 3.0e-9)):
        table[f"v({name})"] = ramp(at)
    table["v(xctrl.rbl)"] = ramp(2.75e-9, rising=False)
    for bit in range(4):
        value = (data >> bit) & 1
        table[f"v(sq{bit})"] = ramp(sq_times[bit]) if value else np.zeros_like(time)
        table[f"v(sqb{bit})"] = np.zeros_like(time) if value else ramp(sq_times[bit])
        table[f"v(q{bit})"] = ramp(q_times[bit], rising=bool(value))
    return table


@pytest.mark.parametrize("slow_bit", [0, 3])
def test_path_stages_take_the_slowest_bit(slow_bit):
    sq = [3.1e-9] * 4
    q = [3.3e-9] * 4
    sq[slow_bit], q[slow_bit] = 3.2e-9, 3.6e-9
    events, sense, output = bench.path_stages(path_table(sq, q), {"data": 0b0101}, 1e-9, VDD, 0.8)
    assert events["wl0"] - events["clock"] == pytest.approx(1.7e-9, abs=1e-12)
    assert events["xctrl.rbl"] == pytest.approx(2.75e-9 + 10e-12 * (0.5 - 0.8 / VDD), abs=1e-13)
    assert sense == pytest.approx(0.2e-9, abs=1e-12)
    assert output == pytest.approx(0.4e-9, abs=1e-12)


def test_path_stages_with_a_q_that_never_moves_fail():
    table = path_table([3.1e-9] * 4, [3.3e-9] * 4)
    table["v(q2)"] = np.zeros_like(table["time"])
    with pytest.raises(bench.BenchError):
        bench.path_stages(table, {"data": 0b0101}, 1e-9, VDD, 0.8)


def test_access_deck_runs_only_at_the_agreement_condition():
    assert bench.compared_here(ROOT, "tt", 1.8, 27)
    assert not bench.compared_here(ROOT, "tt", 1.8, 70)
    assert not bench.compared_here(ROOT, "ss", 1.62, 0)


def test_bench_outside_signoff_fails():
    environment = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, str(ROOT / "model" / "bench.py")], cwd=ROOT,
                            env=environment, capture_output=True, text=True)
    assert result.returncode != 0
    assert result.stdout == ""


# --------------------------------------------------------------------------
# Retention yield script
# --------------------------------------------------------------------------

import hold_yield  # noqa: E402


def test_shape_of_a_symmetric_set():
    skew, skew_se, kurtosis, kurtosis_se = hold_yield.shape([-2, -1, -1, 0, 0, 0, 1, 1, 2, 0])
    assert skew == pytest.approx(0.0, abs=1e-12)
    assert kurtosis == pytest.approx(3.6 / 1.2 ** 2 - 3)
    assert skew_se == pytest.approx(math.sqrt(6 * 10 * 9 / (8 * 11 * 13)))
    with pytest.raises(BlockError):
        hold_yield.shape([1.0, 2.0, 3.0])


def test_yield_script_with_a_sample_lacking_its_lobes_fails(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("hold_mean_mv = 300\nhold_sigma_mv = 6\nhold_lobe_q0_mv = 304\n"
                   "hold_lobe_q0_sigma_mv = 7\nhold_lobe_q1_mv = 304\nhold_lobe_q1_sigma_mv = 7\n")
    sample = tmp_path / "sample_1"
    sample.mkdir()
    (sample / "post.log").write_text("margin_mv = 290.0\nlobe_q0_mv = 295.0\n")
    result = subprocess.run([sys.executable, str(ROOT / "model" / "hold_yield.py"), str(log),
                             str(sample)], capture_output=True, text=True)
    assert result.returncode != 0
    assert result.stdout == ""


# --------------------------------------------------------------------------
# Replica cells from the netlist
# --------------------------------------------------------------------------

def test_replica_cells_are_counted_in_ctrl_alone(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt other a\nxc9a rbl rwl n vss nfet\n.ends other\n"
                       ".subckt ctrl clk\nxc1a rbl rwl rc1 vss nfet\nxc1b rc1 vdd vss vss nfet\n"
                       "xc2a  rbl  rwl rc2 vss nfet\nxrbp rbl pre_b vdd vdd pfet\n.ends ctrl\n")
    assert blocks.replica_cells(netlist) == 2


def test_ctrl_without_replica_cells_fails(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt ctrl clk\nxrbp rbl pre_b vdd vdd pfet\n.ends ctrl\n")
    with pytest.raises(BlockError):
        blocks.replica_cells(netlist)
    netlist.write_text(".subckt nothing a\n.ends nothing\n")
    with pytest.raises(BlockError):
        blocks.replica_cells(netlist)
