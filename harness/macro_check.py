#!/usr/bin/env python3
# ==========================================================================
# macro_check.py  figures of the whole-macro benches from their waves
# ==========================================================================
"""Reads a schedule (benches/NAME.json) and the run's waves.txt and cells.txt.

Usage: macro_check.py SCHEDULE [RUN_DIR]

Prints the bench's figures as "name = number". Any missing file, column or
event is an error: the script exits non-zero and prints no figure.
"""

import json
import os
import pathlib
import sys

import numpy as np


class CheckError(Exception):
    pass


# --------------------------------------------------------------------------
# Reading
# --------------------------------------------------------------------------

def read_waves(path, names, scale="time"):
    """Columns of an ngspice wrdata file with one scale, by name.

    The scale is the first column and must not decrease. With scale None it
    is left unchecked, for a swept source.
    """
    path = pathlib.Path(path)
    if not path.is_file():
        raise CheckError(f"{path} is missing")
    with path.open() as handle:
        heading = handle.readline().split()
        try:
            data = np.loadtxt(handle, ndmin=2)
        except ValueError as error:
            raise CheckError(f"{path}: {error}") from error
    if not heading or (scale is not None and heading[0] != scale):
        raise CheckError(f"{path}: no {scale} column")
    if data.shape[0] < 2 or data.shape[1] != len(heading):
        raise CheckError(f"{path}: {data.shape} does not match its {len(heading)} names")
    if not np.all(np.isfinite(data)):
        raise CheckError(f"{path}: values not finite")
    if scale is not None and np.any(np.diff(data[:, 0]) < 0):
        raise CheckError(f"{path}: {scale} not increasing")
    columns = {name: data[:, i] for i, name in enumerate(heading)}
    missing = [name for name in names if name not in columns]
    if missing:
        raise CheckError(f"{path}: no column {missing[0]}")
    return columns


def read_figures(path):
    """Lines 'name = number' written by ngspice's print."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise CheckError(f"{path} is missing")
    figures = {}
    for line in path.read_text().splitlines():
        if not line.strip():
            continue
        name, sep, value = line.partition("=")
        try:
            figures[name.strip()] = float(value)
        except ValueError as error:
            raise CheckError(f"{path}: cannot read '{line}'") from error
        if not sep:
            raise CheckError(f"{path}: cannot read '{line}'")
    return figures


# --------------------------------------------------------------------------
# Waveform measures
# --------------------------------------------------------------------------

def value_at(time, wave, at):
    if at < time[0] or at > time[-1]:
        raise CheckError(f"time {at:.3e} s lies outside the run")
    return float(np.interp(at, time, wave))


def crossing(time, wave, level, start, stop, rising=False):
    """First time in [start, stop] at which the wave passes level.

    With rising, the wave must start below level and cross upwards.
    """
    inside = (time >= start) & (time <= stop)
    index = np.nonzero(inside)[0]
    if index.size < 2:
        return None
    side = wave[index] >= level
    if rising and side[0]:
        return None
    change = np.nonzero(side != side[0])[0]
    if change.size == 0:
        return None
    j = index[change[0]]
    t0, t1, v0, v1 = time[j - 1], time[j], wave[j - 1], wave[j]
    return float(t0 + (level - v0) * (t1 - t0) / (v1 - v0))


def rising_crossing(time, wave, level, start, stop):
    return crossing(time, wave, level, start, stop, rising=True)


def energy(time, voltage, current, start, stop):
    """Energy drawn from a source between two times (current into its + end)."""
    inside = (time >= start) & (time <= stop)
    t = np.concatenate(([start], time[inside], [stop]))
    power = -np.interp(t, time, voltage) * np.interp(t, time, current)
    return float(np.sum(0.5 * (power[1:] + power[:-1]) * np.diff(t)))


# --------------------------------------------------------------------------
# Figures
# --------------------------------------------------------------------------

def access_figures(schedule, waves):
    """Rails at each wordline rise, restore margin after a sleep."""
    ns = 1e-9
    time, vdd = waves["time"], waves["v(vdd)"][0]
    half, restored = vdd / 2, vdd - 0.05
    rails = [waves[f"v(x1.xarr.xcol{c}.vcell)"] for c in range(schedule["columns"])]
    bitlines = {c: [waves[f"v(x1.xarr.xcol{c}.{side})"] for side in ("bl", "blb")]
                for c in range(schedule["columns"]) if f"v(x1.xarr.xcol{c}.bl)" in waves}
    figures = dict(restore_violations=0, halfsel_rail_min_v=vdd,
                   restore_margin_ns=None, wordline_delay_max_ns=0.0)
    if bitlines:
        figures.update(halfsel_bitline_min_v=vdd, halfsel_rail_drop_mv=-1000.0)
    sense = waves.get("v(x1.sae)")
    if bitlines and sense is not None:
        figures["neighbour_drop_mv"] = 0.0
    selects = [(waves.get(f"v(x1.hdr_b{k})"), waves.get(f"v(x1.tie_b{k})")) for k in range(4)]
    ties = all(h is not None and g is not None for h, g in selects)
    if ties:
        figures.update(break_violations=0, tie_open_margin_ns=None, tie_close_margin_ns=None,
                       tied_level_min_mv=None, tied_level_max_mv=None, rail_spread_max_mv=0.0)
    settled = min(float(r[0]) for r in rails)
    after_sleep = True
    for cycle in schedule["cycles"]:
        if cycle["kind"] == "sleep":
            after_sleep = True
            continue
        if cycle["kind"] == "idle":
            continue
        edge = cycle["edge_ns"] * ns
        period = schedule["period_ns"] * ns
        wordline = waves[f"v(x1.wl{cycle['row']})"]
        rise = rising_crossing(time, wordline, half, edge, edge + period / 2)
        if rise is None:
            raise CheckError(f"wordline {cycle['row']} never rose after {cycle['edge_ns']} ns")
        figures["wordline_delay_max_ns"] = max(figures["wordline_delay_max_ns"], (rise - edge) / ns)
        # half-selected rails over the whole time the wordline is up
        fall = crossing(time, wordline, half, rise, edge + period)
        high = (time >= rise) & (time <= (fall if fall is not None else edge + period))
        for column, rail in enumerate(rails):
            if column in cycle["columns"]:
                figures["restore_violations"] += int(value_at(time, rail, rise) < restored)
            else:
                lowest = min(value_at(time, rail, rise), float(np.min(rail[high], initial=vdd)))
                figures["halfsel_rail_min_v"] = min(figures["halfsel_rail_min_v"], lowest)
                if column in bitlines:
                    # lowest half-selected bitline, and the rail's fall over the cycle
                    cycle_time = (time >= edge) & (time <= edge + period)
                    for line in bitlines[column]:
                        figures["halfsel_bitline_min_v"] = min(
                            figures["halfsel_bitline_min_v"], float(np.min(line[cycle_time])))
                    drop = value_at(time, rail, edge) - value_at(time, rail, min(edge + period, time[-1]))
                    figures["halfsel_rail_drop_mv"] = max(figures["halfsel_rail_drop_mv"], 1000 * drop)
        if ties:
            select_figures(figures, time, selects[cycle["columns"][0] % 4], half, edge, period)
            tied_figures(figures, time, rails, settled, edge + period - 0.1 * ns)
        if "neighbour_drop_mv" in figures and cycle["kind"] == "read":
            drop = neighbour_drop(schedule, cycle, time, sense, bitlines, vdd, edge, period)
            figures["neighbour_drop_mv"] = max(figures["neighbour_drop_mv"], drop)
        if after_sleep:
            for column in cycle["columns"]:
                if value_at(time, rails[column], edge) >= restored:
                    ready = edge
                else:
                    ready = rising_crossing(time, rails[column], restored, edge, edge + period)
                # a rail that never gets there counts the whole cycle against it
                margin = (rise - (ready if ready is not None else edge + period)) / ns
                if figures["restore_margin_ns"] is None or margin < figures["restore_margin_ns"]:
                    figures["restore_margin_ns"] = margin
        after_sleep = False
    return figures


def keep_least(figures, name, value):
    if figures[name] is None or value < figures[name]:
        figures[name] = value


def select_figures(figures, time, lines, half, edge, period):
    """Break before make of one access's select, between 50 % points.

    The tie must open (tie_b rises) before the switch closes (hdr_b falls),
    and the switch must open before the tie closes. A missing edge or a
    margin of zero or less is a violation.
    """
    ns = 1e-9
    header, tie = lines
    opened = rising_crossing(time, tie, half, edge, edge + period)
    closed = crossing(time, header, half, edge, edge + period)
    if opened is None or closed is None:
        figures["break_violations"] += 1
        return
    released = rising_crossing(time, header, half, closed, edge + period)
    rejoined = crossing(time, tie, half, opened, edge + period)
    if released is None or rejoined is None:
        figures["break_violations"] += 1
        return
    for name, margin in (("tie_open_margin_ns", (closed - opened) / ns),
                         ("tie_close_margin_ns", (rejoined - released) / ns)):
        keep_least(figures, name, margin)
        figures["break_violations"] += int(margin <= 0)


def tied_figures(figures, time, rails, settled, at):
    """Mean of the sixteen rails against the settled retention rail, and
    their spread, just before the next clock edge (mV)."""
    if at > time[-1]:
        return
    levels = [value_at(time, rail, at) for rail in rails]
    level = 1000 * (sum(levels) / len(levels) - settled)
    keep_least(figures, "tied_level_min_mv", level)
    if figures["tied_level_max_mv"] is None or level > figures["tied_level_max_mv"]:
        figures["tied_level_max_mv"] = level
    figures["rail_spread_max_mv"] = max(figures["rail_spread_max_mv"], 1000 * (max(levels) - min(levels)))


def neighbour_drop(schedule, cycle, time, sense, bitlines, vdd, edge, period):
    """Largest fall, from the cycle's edge to sense enable, of a bitline
    that faces a selected column across the column edge (mV).

    Columns sit in index order, bl on the left and blb on the right, so a
    selected column faces its left neighbour's blb and its right
    neighbour's bl. A read whose sense enable never rises has no figure.
    """
    fired = rising_crossing(time, sense, vdd / 2, edge, edge + period)
    if fired is None:
        return 0.0
    largest = 0.0
    for column in cycle["columns"]:
        for neighbour, side in ((column - 1, 1), (column + 1, 0)):
            if neighbour in cycle["columns"] or neighbour not in bitlines:
                continue
            line = bitlines[neighbour][side]
            largest = max(largest, value_at(time, line, edge) - value_at(time, line, fired))
    return 1000 * largest


def read_errors(schedule, waves):
    """Bit errors of checked reads: Q must toggle from the complement."""
    ns = 1e-9
    time, vdd = waves["time"], waves["v(vdd)"][0]
    errors = checked = 0
    for cycle in schedule["cycles"]:
        if cycle["kind"] != "read" or not cycle["checked"]:
            continue
        edge = cycle["edge_ns"] * ns
        for bit in range(schedule["bits"]):
            q = waves[f"v(q{bit})"]
            expected = (cycle["data"] >> bit) & 1
            before = value_at(time, q, edge - 0.05 * ns) > vdd / 2
            after = value_at(time, q, edge + schedule["sample_ns"] * ns) > vdd / 2
            errors += int(after != expected) + int(before != (not expected))
            checked += 1
    return errors, checked


def retention_figures(schedule, waves):
    ns = 1e-9
    time = waves["time"]
    first = next(c for c in schedule["cycles"] if c["kind"] == "read")
    end_time = first["edge_ns"] * ns - 0.1 * ns
    rails = {c: waves[f"v(x1.xarr.xcol{c}.vcell)"] for c in range(schedule["columns"])}
    starts = {c: float(rails[c][0]) for c in schedule["retention_columns"]}
    ends = {c: value_at(time, rails[c], end_time) for c in schedule["retention_columns"]}
    rise_errors = sum(int(ends[c] - starts[c] > 0.020) for c in starts)
    c0 = schedule["retention_columns"][0]
    return dict(hold_rail_start_v=starts[c0], hold_rail_end_v=ends[c0],
                settled_rail_min_v=min(float(r[0]) for r in rails.values())), rise_errors


def function_figures(schedule, waves, cells):
    errors, checked = read_errors(schedule, waves)
    held, rise_errors = retention_figures(schedule, waves)
    access = access_figures(schedule, waves)
    unresolved = int(cells["unresolved"])
    figures = dict(errors=errors + rise_errors + unresolved + access.get("break_violations", 0),
                   checked_bits=checked,
                   resolved_min=cells["rmin"], unresolved_cells=unresolved)
    figures.update(held)
    figures.update(access)
    figures["halfsel_sag_mv"] = 1000 * (held["settled_rail_min_v"] - access["halfsel_rail_min_v"])

    # the written column read after the last sleep is still near VDD
    ns = 1e-9
    last = schedule["cycles"][-1]
    rail = waves[f"v(x1.xarr.xcol{last['columns'][0]}.vcell)"]
    figures["last_hold_rail_v"] = value_at(waves["time"], rail, last["edge_ns"] * ns - 0.1 * ns)
    return figures


def access_time_figures(schedule, waves, cells):
    """Clock to Q of one read, from the clock at the macro pin."""
    ns = 1e-9
    time, vdd = waves["time"], waves["v(vdd)"][0]
    read = next(c for c in schedule["cycles"] if c["kind"] == "read")
    edge = read["edge_ns"] * ns
    clock = rising_crossing(time, waves["v(clk)"], vdd / 2, edge - ns, edge + ns)
    if clock is None:
        raise CheckError("no clock edge at the macro pin")
    delays = {0: [], 1: []}
    errors = 0
    for bit in range(schedule["bits"]):
        expected = (read["data"] >> bit) & 1
        q = waves[f"v(q{bit})"]
        settled = value_at(time, q, edge + schedule["sample_ns"] * ns) > vdd / 2
        errors += int(settled != expected)
        # A Q that never moves is charged the whole window, and its settled
        # value already counts as an error.
        window = edge + schedule["sample_ns"] * ns
        passed = crossing(time, q, vdd / 2, clock, window)
        delays[expected].append(((window if passed is None else passed) - clock) / ns)
    if not delays[0] or not delays[1]:
        raise CheckError("the read must hold both values")

    # Data-line split at sense enable, towards the data, as in the sense
    # bench. A read whose sense enable never fires has no split, and its Q
    # has already been charged the whole window.
    sense = rising_crossing(time, waves["v(x1.sae)"], vdd / 2, edge, edge + schedule["sample_ns"] * ns)
    splits = [(2 * ((read["data"] >> bit) & 1) - 1)
              * (value_at(time, waves[f"v(x1.dl{bit})"], sense) - value_at(time, waves[f"v(x1.dlb{bit})"], sense))
              for bit in range(schedule["bits"])] if sense is not None else []
    figures = dict(tacc_ns=max(delays[0] + delays[1]), tacc_read0_ns=max(delays[0]),
                   tacc_read1_ns=max(delays[1]), sense_fired=int(sense is not None), errors=errors,
                   resolved_min=cells["rmin"], unresolved_cells=int(cells["unresolved"]))
    if splits:
        figures["split_mv"] = 1000 * min(splits)
    access = access_figures(schedule, waves)
    figures.update(restore_margin_ns=access["restore_margin_ns"],
                   restore_violations=access["restore_violations"],
                   wordline_delay_ns=access["wordline_delay_max_ns"])
    return figures


def rail_deficit(schedule, waves, cycle, start, stop):
    """Largest fall of a half-selected rail over an access, and the energy
    that repays every fall of more than the tolerance from VDD."""
    time, vdd = waves["time"], waves["v(vdd)"][0]
    largest, joules = -1.0, 0.0
    for column in range(schedule["columns"]):
        if column in cycle["columns"]:
            continue
        rail = waves[f"v(x1.xarr.xcol{column}.vcell)"]
        fall = value_at(time, rail, start) - value_at(time, rail, stop)
        largest = max(largest, fall)
        if fall > schedule["rail_tolerance_v"]:
            joules += schedule["rail_capacitance_f"] * fall * vdd
    return largest, joules


def energy_figures(schedule, run):
    """Energy of each case's first access and of the same access in a burst."""
    ns = 1e-9
    period = schedule["period_ns"] * ns
    rails = [f"v(x1.xarr.xcol{c}.vcell)" for c in range(schedule["columns"])]
    figures, first, burst, deficits, falls = {}, [], [], [], []
    for case, cycles in schedule["cases"].items():
        waves = read_waves(run / f"waves_{case}.txt", ["time", "v(vdd)", "i(vdd)"] + rails)
        accesses = [c for c in cycles if c["kind"] in ("read", "write")]
        if len(accesses) != 2:
            raise CheckError(f"case {case} needs two accesses")
        windows = [(c["edge_ns"] * ns, c["edge_ns"] * ns + period) for c in accesses]
        joules = [energy(waves["time"], waves["v(vdd)"], waves["i(vdd)"], *w) for w in windows]
        if joules[0] <= 0:
            raise CheckError(f"case {case} draws no energy")
        fall, deficit = rail_deficit(schedule, waves, accesses[0], *windows[0])
        figures[f"epa_{case}_pj"] = (joules[0] + deficit) * 1e12
        first.append(joules[0] + deficit)
        burst.append(joules[1])
        deficits.append(deficit)
        falls.append(fall)
    figures["epa_pj"] = 1e12 * sum(first) / len(first)
    figures["burst_epa_pj"] = 1e12 * sum(burst) / len(burst)
    figures["rail_deficit_pj"] = 1e12 * sum(deficits) / len(deficits)
    figures["halfsel_rail_fall_mv"] = 1000 * max(falls)
    return figures


def main(argv):
    if len(argv) not in (2, 3):
        raise CheckError("usage: macro_check.py SCHEDULE [RUN_DIR]")
    schedule = json.loads(pathlib.Path(argv[1]).read_text())
    run = pathlib.Path(argv[2] if len(argv) == 3 else os.environ.get("SIGNOFF_DIR", "."))
    bench = schedule.get("bench")
    if bench == "energy":
        figures = energy_figures(schedule, run)
    elif bench in ("function", "access", "cases"):
        waves = read_waves(run / "waves.txt", ["time"] + schedule["waves"])
        cells = read_figures(run / "cells.txt")
        for key in ("rmin", "unresolved"):
            if key not in cells:
                raise CheckError(f"cells.txt has no {key}")
        measure = access_time_figures if bench == "access" else function_figures
        figures = measure(schedule, waves, cells)
    else:
        raise CheckError(f"unknown bench {bench}")
    for name, value in figures.items():
        if value is None:
            raise CheckError(f"no value for {name}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main(sys.argv)
    except (CheckError, OSError, KeyError, json.JSONDecodeError) as error:
        print(f"macro_check: {error}", file=sys.stderr)
        sys.exit(1)
