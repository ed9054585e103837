# ==========================================================================
# test_macro_check.py  known answers for the whole-macro figures
# ==========================================================================

import json
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "harness" / "macro_check.py"
sys.path.insert(0, str(SCRIPT.parent))

import macro_check  # noqa: E402
from macro_check import CheckError  # noqa: E402

NS = 1e-9
VDD = 1.8


# --------------------------------------------------------------------------
# Waveform measures
# --------------------------------------------------------------------------

def ramp(t0, t1, v0, v1):
    time = np.linspace(0, 10 * NS, 1001)
    wave = np.interp(time, [t0, t1], [v0, v1])
    return time, wave


def test_rising_crossing_of_a_ramp():
    time, wave = ramp(2 * NS, 4 * NS, 0.0, VDD)
    at = macro_check.rising_crossing(time, wave, VDD / 2, 0, 10 * NS)
    assert at == pytest.approx(3 * NS, abs=1e-12)


def test_rising_crossing_ignores_a_falling_edge():
    time, wave = ramp(2 * NS, 4 * NS, VDD, 0.0)
    assert macro_check.rising_crossing(time, wave, VDD / 2, 0, 10 * NS) is None


def test_crossing_finds_either_direction():
    time, wave = ramp(2 * NS, 6 * NS, VDD, 0.0)
    assert macro_check.crossing(time, wave, VDD / 4, 0, 10 * NS) == pytest.approx(5 * NS, abs=1e-12)


def test_energy_of_a_constant_current():
    time = np.linspace(0, 20 * NS, 201)
    voltage = np.full_like(time, VDD)
    current = np.full_like(time, -100e-6)      # 100 uA out of the source
    joules = macro_check.energy(time, voltage, current, 5 * NS, 15 * NS)
    assert joules == pytest.approx(VDD * 100e-6 * 10 * NS, rel=1e-9)


def test_value_outside_the_run_fails():
    time, wave = ramp(2 * NS, 4 * NS, 0.0, VDD)
    with pytest.raises(CheckError):
        macro_check.value_at(time, wave, 11 * NS)


# --------------------------------------------------------------------------
# Reads, rails and clock to Q
# --------------------------------------------------------------------------

def read_schedule(words):
    """Checked reads at 20 ns intervals from 10 ns, one bit wide."""
    cycles = [dict(kind="read", word=0, data=d, edge_ns=10.0 + 20.0 * k, checked=True,
                   row=0, columns=[0]) for k, d in enumerate(words)]
    return dict(bench="function", period_ns=20.0, sample_ns=15.0, bits=1, columns=2,
                cycles=cycles, retention_columns=[0])


def q_wave(time, levels, delay_ns):
    """Q starts at levels[0] and takes levels[k + 1] delay_ns after edge k."""
    wave = np.full_like(time, VDD * levels[0])
    for k, level in enumerate(levels[1:]):
        wave[time >= (10.0 + 20.0 * k + delay_ns) * NS] = VDD * level
    return wave


def waves_for(schedule, q_levels, delay_ns=3.0, rails=(1.25, 1.25)):
    time = np.linspace(0, (20.0 * len(schedule["cycles"]) + 15) * NS, 20001)
    waves = {"time": time, "v(vdd)": np.full_like(time, VDD),
             "v(q0)": q_wave(time, q_levels, delay_ns), "v(clk)": np.zeros_like(time)}
    for column, rail in enumerate(rails):
        waves[f"v(x1.xarr.xcol{column}.vcell)"] = np.full_like(time, rail)
    return waves


def test_reads_that_toggle_have_no_error():
    schedule = read_schedule([1, 0, 1])
    errors, checked = macro_check.read_errors(schedule, waves_for(schedule, [0, 1, 0, 1]))
    assert (errors, checked) == (0, 3)


def test_a_read_that_never_happens_is_two_errors():
    schedule = read_schedule([1, 0])
    # Q stays at 1 after the second edge: wrong after, and not the complement before the third
    errors, _ = macro_check.read_errors(schedule, waves_for(schedule, [0, 1, 1]))
    assert errors == 1
    schedule = read_schedule([1, 0, 1])
    errors, _ = macro_check.read_errors(schedule, waves_for(schedule, [0, 1, 1, 1]))
    assert errors == 2


def test_q_already_at_the_word_is_an_error():
    schedule = read_schedule([1])
    errors, _ = macro_check.read_errors(schedule, waves_for(schedule, [1, 1]))
    assert errors == 1


@pytest.mark.parametrize("rails", [(1.25, 1.30), (1.30, 1.25)])
def test_settled_rail_is_the_lower_in_either_order(rails):
    schedule = read_schedule([1])
    held, rise_errors = macro_check.retention_figures(schedule, waves_for(schedule, [0, 1], rails=rails))
    assert held["settled_rail_min_v"] == pytest.approx(1.25)
    assert rise_errors == 0


def test_rail_that_climbs_over_the_hold_is_an_error():
    schedule = read_schedule([1])
    waves = waves_for(schedule, [0, 1])
    time = waves["time"]
    waves["v(x1.xarr.xcol0.vcell)"] = 1.25 + 0.03 * time / (9.9 * NS)
    _, rise_errors = macro_check.retention_figures(schedule, waves)
    assert rise_errors == 1


def access_waves(delays_ns):
    """One read of word 0b10 at 10 ns: bit 0 reads 0, bit 1 reads 1."""
    time = np.linspace(0, 30 * NS, 30001)
    waves = {"time": time, "v(vdd)": np.full_like(time, VDD)}
    waves["v(clk)"] = np.interp(time, [10 * NS, 10.1 * NS], [0, VDD])
    for bit, (start, delay) in enumerate(zip((1, 0), delays_ns)):
        edge = 10.05 * NS + delay * NS
        waves[f"v(q{bit})"] = np.where(time < edge, VDD * start, VDD * (1 - start))
    waves["v(x1.wl0)"] = np.interp(time, [11 * NS, 11.1 * NS], [0, VDD])
    for column in range(2):
        waves[f"v(x1.xarr.xcol{column}.vcell)"] = np.interp(time, [10 * NS, 10.5 * NS], [1.25, VDD])
    # sense enable at 11.5 ns; bit 0 reads 0 from dl, bit 1 reads 1 from dlb
    waves["v(x1.sae)"] = np.interp(time, [11.45 * NS, 11.55 * NS], [0, VDD])
    split = dict(dl0=0.3, dlb0=0.0, dl1=0.0, dlb1=0.2)
    for line, drop in split.items():
        waves[f"v(x1.{line})"] = np.interp(time, [11 * NS, 11.5 * NS], [VDD, VDD - drop])
    schedule = dict(bench="access", period_ns=20.0, sample_ns=15.0, bits=2, columns=2,
                    cycles=[dict(kind="sleep", edge_ns=5.0),
                            dict(kind="read", word=0, data=0b10, edge_ns=10.0, checked=True,
                                 row=0, columns=[0, 1])])
    return schedule, waves


@pytest.mark.parametrize("delays, worst, read0, read1",
                         [((2.0, 3.0), 3.0, 2.0, 3.0), ((3.0, 2.0), 3.0, 3.0, 2.0)])
def test_access_time_is_the_worst_bit_in_either_order(delays, worst, read0, read1):
    schedule, waves = access_waves(delays)
    figures = macro_check.access_time_figures(schedule, waves, dict(rmin=1.0, unresolved=0))
    assert figures["tacc_ns"] == pytest.approx(worst, abs=0.01)
    assert figures["tacc_read0_ns"] == pytest.approx(read0, abs=0.01)
    assert figures["tacc_read1_ns"] == pytest.approx(read1, abs=0.01)
    assert figures["errors"] == 0


def test_restore_margin_is_wordline_minus_rail_ready():
    schedule, waves = access_waves((2.0, 3.0))
    figures = macro_check.access_figures(schedule, waves)
    # the rail reaches 1.75 V at 10.4545 ns, the wordline 0.9 V at 11.05 ns
    assert figures["restore_margin_ns"] == pytest.approx(11.05 - (10 + 0.5 * 0.5 / 0.55), abs=0.01)
    assert figures["restore_violations"] == 0


def test_access_without_a_toggle_is_charged_the_window():
    schedule, waves = access_waves((2.0, 3.0))
    waves["v(q0)"] = np.full_like(waves["time"], VDD)
    figures = macro_check.access_time_figures(schedule, waves, dict(rmin=1.0, unresolved=0))
    # from the clock at 10.05 ns to the sample at 25 ns
    assert figures["tacc_ns"] == pytest.approx(25.0 - 10.05, abs=0.01)
    assert figures["tacc_read0_ns"] == pytest.approx(25.0 - 10.05, abs=0.01)
    assert figures["errors"] == 1


# --------------------------------------------------------------------------
# Files
# --------------------------------------------------------------------------

def test_missing_wave_file_fails(tmp_path):
    with pytest.raises(CheckError):
        macro_check.read_waves(tmp_path / "waves.txt", ["time"])


def test_garbled_wave_file_fails(tmp_path):
    path = tmp_path / "waves.txt"
    path.write_text(" time v(q0)\n 0 1.8\n 1e-9 abc\n")
    with pytest.raises(CheckError):
        macro_check.read_waves(path, ["time", "v(q0)"])


def test_wave_file_without_a_column_fails(tmp_path):
    path = tmp_path / "waves.txt"
    path.write_text(" time v(q0)\n 0 1.8\n 1e-9 1.8\n")
    with pytest.raises(CheckError):
        macro_check.read_waves(path, ["time", "v(q1)"])


def test_garbled_cell_figures_fail(tmp_path):
    path = tmp_path / "cells.txt"
    path.write_text("rmin = 9.9e-01\nunresolved = lots\n")
    with pytest.raises(CheckError):
        macro_check.read_figures(path)


def test_script_prints_nothing_and_fails_without_waves(tmp_path):
    schedule = tmp_path / "function.json"
    schedule.write_text(json.dumps(dict(read_schedule([1]), waves=["v(q0)"])))
    result = subprocess.run([sys.executable, str(SCRIPT), str(schedule), str(tmp_path)],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "=" not in result.stdout


def test_half_selected_dip_while_the_wordline_is_up_is_seen():
    schedule, waves = access_waves((2.0, 3.0))
    schedule["columns"] = 3
    time = waves["time"]
    waves["v(x1.wl0)"] = np.interp(time, [11 * NS, 11.1 * NS, 13 * NS, 13.1 * NS], [0, VDD, VDD, 0])
    # the half-selected rail dips by 100 mV after the rise, before the fall
    waves["v(x1.xarr.xcol2.vcell)"] = np.interp(time, [11.5 * NS, 12 * NS, 12.5 * NS], [1.25, 1.15, 1.25])
    figures = macro_check.access_figures(schedule, waves)
    assert figures["halfsel_rail_min_v"] == pytest.approx(1.15, abs=0.002)


# --------------------------------------------------------------------------
# Half-selected bitlines, rail falls and the energy's rail check
# --------------------------------------------------------------------------

def half_selected_waves(low_bl, low_blb, rail_end):
    """access_waves with a third, half-selected column and its bitlines."""
    schedule, waves = access_waves((2.0, 3.0))
    schedule["columns"] = 3
    time = waves["time"]
    waves["v(x1.wl0)"] = np.interp(time, [11 * NS, 11.1 * NS, 13 * NS, 13.1 * NS], [0, VDD, VDD, 0])
    waves["v(x1.xarr.xcol2.vcell)"] = np.interp(time, [10 * NS, 29 * NS], [1.25, rail_end])
    for column in range(3):
        for side in ("bl", "blb"):
            waves[f"v(x1.xarr.xcol{column}.{side})"] = np.full_like(time, 1.25)
    waves["v(x1.xarr.xcol2.bl)"] = np.interp(time, [11 * NS, 12 * NS, 14 * NS, 15 * NS],
                                             [1.25, low_bl, low_bl, VDD])
    waves["v(x1.xarr.xcol2.blb)"] = np.interp(time, [11 * NS, 12 * NS, 14 * NS, 15 * NS],
                                              [1.25, low_blb, low_blb, VDD])
    # a selected column's bitline falls further and must not count
    waves["v(x1.xarr.xcol0.bl)"] = np.interp(time, [11 * NS, 12 * NS], [1.25, 0.0])
    return schedule, waves


@pytest.mark.parametrize("low_bl, low_blb", [(0.2, 0.9), (0.9, 0.2)])
def test_lowest_half_selected_bitline_in_either_order(low_bl, low_blb):
    schedule, waves = half_selected_waves(low_bl, low_blb, 1.30)
    figures = macro_check.access_figures(schedule, waves)
    assert figures["halfsel_bitline_min_v"] == pytest.approx(0.2, abs=0.002)


def test_half_selected_rail_fall_is_start_minus_end():
    schedule, waves = half_selected_waves(0.2, 1.25, 1.20)
    figures = macro_check.access_figures(schedule, waves)
    # the rail falls from 1.25 V at the edge to 1.20 V before the cycle ends
    assert figures["halfsel_rail_drop_mv"] == pytest.approx(50.0, abs=0.5)
    schedule, waves = half_selected_waves(0.2, 1.25, 1.35)
    assert macro_check.access_figures(schedule, waves)["halfsel_rail_drop_mv"] < 0


def test_decks_without_bitlines_print_no_bitline_figure():
    schedule, waves = access_waves((2.0, 3.0))
    assert "halfsel_bitline_min_v" not in macro_check.access_figures(schedule, waves)


def test_idle_cycles_are_skipped():
    schedule, waves = access_waves((2.0, 3.0))
    schedule["cycles"].insert(1, dict(kind="idle", word=0, data=0, edge_ns=-10.0))
    figures = macro_check.access_figures(schedule, waves)
    assert figures["restore_violations"] == 0


def energy_case(falls):
    """A first access at 10 ns with half-selected rails that fall by falls (V)."""
    time = np.linspace(0, 50 * NS, 5001)
    waves = {"time": time, "v(vdd)": np.full_like(time, VDD),
             "i(vdd)": np.full_like(time, -1e-4)}
    waves["v(x1.xarr.xcol0.vcell)"] = np.full_like(time, VDD)
    for column, fall in enumerate(falls, start=1):
        waves[f"v(x1.xarr.xcol{column}.vcell)"] = np.interp(time, [10 * NS, 30 * NS], [1.3, 1.3 - fall])
    cycle = dict(kind="read", word=0, data=0, edge_ns=10.0, row=0, columns=[0])
    schedule = dict(columns=1 + len(falls), rail_capacitance_f=200e-15, rail_tolerance_v=0.005)
    return schedule, waves, cycle


@pytest.mark.parametrize("falls", [(0.050, 0.002), (0.002, 0.050)])
def test_rail_deficit_charges_the_fall_beyond_the_tolerance(falls):
    schedule, waves, cycle = energy_case(falls)
    largest, joules = macro_check.rail_deficit(schedule, waves, cycle, 10 * NS, 30 * NS)
    assert largest == pytest.approx(0.050)
    # only the 50 mV fall is charged, 200 fF x 50 mV x 1.8 V
    assert joules == pytest.approx(200e-15 * 0.050 * VDD)


def test_rails_that_rise_cost_nothing():
    schedule, waves, cycle = energy_case((-0.05, -0.02))
    largest, joules = macro_check.rail_deficit(schedule, waves, cycle, 10 * NS, 30 * NS)
    assert largest == pytest.approx(-0.02)
    assert joules == 0


def test_energy_without_rail_waves_fails(tmp_path):
    schedule = dict(bench="energy", period_ns=20.0, columns=2, rail_capacitance_f=2e-13,
                    rail_tolerance_v=0.005,
                    cases={"r0": [dict(kind="read", word=0, data=0, edge_ns=10.0, columns=[0]),
                                  dict(kind="read", word=0, data=0, edge_ns=30.0, columns=[0])]})
    time = np.linspace(0, 50 * NS, 11)
    np.savetxt(tmp_path / "waves_r0.txt", np.column_stack([time, np.full_like(time, VDD), -1e-4 + 0 * time]),
               header="time v(vdd) i(vdd)", comments="")
    with pytest.raises(CheckError):
        macro_check.energy_figures(schedule, tmp_path)


def test_split_at_sense_enable_is_the_smaller_towards_the_data():
    schedule, waves = access_waves((2.0, 3.0))
    figures = macro_check.access_time_figures(schedule, waves, dict(rmin=1.0, unresolved=0))
    assert figures["split_mv"] == pytest.approx(200.0, abs=1.0)
    # the other order of the two bits' splits
    time = waves["time"]
    waves["v(x1.dl0)"] = np.interp(time, [11 * NS, 11.5 * NS], [VDD, VDD - 0.1])
    figures = macro_check.access_time_figures(schedule, waves, dict(rmin=1.0, unresolved=0))
    assert figures["split_mv"] == pytest.approx(100.0, abs=1.0)


def test_split_the_wrong_way_is_negative():
    schedule, waves = access_waves((2.0, 3.0))
    time = waves["time"]
    waves["v(x1.dlb1)"] = np.full_like(time, VDD)
    waves["v(x1.dl1)"] = np.interp(time, [11 * NS, 11.5 * NS], [VDD, VDD - 0.05])
    figures = macro_check.access_time_figures(schedule, waves, dict(rmin=1.0, unresolved=0))
    assert figures["split_mv"] == pytest.approx(-50.0, abs=1.0)


def test_read_without_sense_enable_has_no_split_and_is_charged_the_window():
    schedule, waves = access_waves((2.0, 3.0))
    waves["v(x1.sae)"] = np.zeros_like(waves["time"])
    waves["v(q0)"] = np.full_like(waves["time"], VDD)
    figures = macro_check.access_time_figures(schedule, waves, dict(rmin=1.0, unresolved=0))
    assert figures["sense_fired"] == 0 and "split_mv" not in figures
    assert figures["tacc_ns"] == pytest.approx(25.0 - 10.05, abs=0.01)
    assert figures["errors"] == 1


def test_access_without_the_sense_enable_wave_fails():
    schedule, waves = access_waves((2.0, 3.0))
    del waves["v(x1.sae)"]
    with pytest.raises(KeyError):
        macro_check.access_time_figures(schedule, waves, dict(rmin=1.0, unresolved=0))



def neighbour_waves(drops):
    """A read at 10 ns of column 1 alone, sense enable at 11.5 ns, and the
    bitlines of columns 0 and 2 falling by drops (V) by then."""
    time = np.linspace(0, 30 * NS, 30001)
    waves = {"time": time, "v(vdd)": np.full_like(time, VDD)}
    waves["v(x1.wl0)"] = np.interp(time, [11 * NS, 11.1 * NS, 13 * NS, 13.1 * NS], [0, VDD, VDD, 0])
    waves["v(x1.sae)"] = np.interp(time, [11.45 * NS, 11.55 * NS], [0, VDD])
    for column in range(4):
        waves[f"v(x1.xarr.xcol{column}.vcell)"] = np.full_like(time, 1.3)
        for side in ("bl", "blb"):
            drop = drops.get((column, side), 0.0)
            waves[f"v(x1.xarr.xcol{column}.{side})"] = np.interp(time, [11 * NS, 11.5 * NS], [1.3, 1.3 - drop])
    schedule = dict(bench="function", period_ns=20.0, sample_ns=15.0, bits=1, columns=4,
                    cycles=[dict(kind="read", word=1, data=0, edge_ns=10.0, checked=True,
                                 row=0, columns=[1])])
    return schedule, waves


@pytest.mark.parametrize("left, right, worst", [(0.3, 0.5, 500.0), (0.6, 0.2, 600.0)])
def test_neighbour_drop_takes_the_facing_bitlines_in_either_order(left, right, worst):
    # the far bitlines of both neighbours and column 3 fall further and must not count
    drops = {(0, "blb"): left, (0, "bl"): 0.9, (2, "bl"): right, (2, "blb"): 0.9, (3, "bl"): 1.0}
    schedule, waves = neighbour_waves(drops)
    figures = macro_check.access_figures(schedule, waves)
    assert figures["neighbour_drop_mv"] == pytest.approx(worst, abs=2.0)


def test_a_selected_neighbour_is_not_an_aggressor():
    schedule, waves = neighbour_waves({(0, "blb"): 0.3, (2, "bl"): 0.8})
    schedule["cycles"][0]["columns"] = [1, 2]
    figures = macro_check.access_figures(schedule, waves)
    assert figures["neighbour_drop_mv"] == pytest.approx(300.0, abs=2.0)


def test_no_neighbour_drop_without_sense_enable():
    schedule, waves = neighbour_waves({(0, "blb"): 0.3})
    waves["v(x1.sae)"] = np.zeros_like(waves["time"])
    assert macro_check.access_figures(schedule, waves)["neighbour_drop_mv"] == 0.0
