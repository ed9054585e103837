#!/usr/bin/env python3
# ==========================================================================
# pin_timing.py  setup and hold of the macro's input pins
# ==========================================================================
"""Finds setup and hold of A, D, CE and WE against CLK by bisection.

Usage: pin_timing.py [OUT_DIR] [--corner NAME ...] [--kind setup|hold ...]
                     [--at VDD,TEMP ...]

Without --at, setup runs at 1.62 V and hold at 1.62 and 1.98 V, each at 0
and 70 C.
"""

import argparse
import os
import pathlib
import re
import subprocess
import sys
import tomllib

import numpy as np

import macro_check

ROOT = pathlib.Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff/nunas.limits.toml"
CONFIG = ROOT / "signoff/nunas.toml"
PDK = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A"
KIT_LIBRARY = PDK / "libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
MODELS = PDK / "libs.tech/combined"
SPINIT = PDK / "libs.tech/ngspice/spinit"
CORES = 2

# pin, its tested flop's output
PINS = [("a0", "ar0"), ("d0", "dr0"), ("ce", "go"), ("we", "wer")]
EDGES = ["rise", "fall"]
KINDS = ["setup", "hold"]

# supply and temperature ends that bound each constraint
# Hold at the pins follows the clock buffer's delay, so it is longest at
# the low supply and not at the fast end. Setup is shorter at 1.98 V.
BOUNDS = {"setup": [(1.62, 0), (1.62, 70)],
          "hold": [(1.62, 0), (1.62, 70), (1.98, 0), (1.98, 70)]}

# clock edges at the clock source (ns); edge 1 is the reference, edge 3
# the test, and edges 0 and 2 set the flop to the opposite value
EDGE_NS = [2.0, 7.0, 12.0, 17.0]
HIGH_NS = 2.5
SETTLE_NS = 1.5
STOP_NS = 22.0
STEP_NS = 0.02
SLEW_NS = 0.1

# offset of the data source from the test edge (ns), and the bisection
OFFSET_LOW_NS = -1.5
OFFSET_HIGH_NS = 2.5
STEPS = 11

# A capture passes when Q makes exactly one transition to the right value
# and its clock to Q is at most this much over the reference edge's.
PUSHOUT = 1.10

KIT_CELLS = ["sky130_fd_sc_hd__buf_2", "sky130_fd_sc_hd__clkbuf_4",
             "sky130_fd_sc_hd__dfxtp_1", "sky130_fd_sc_hd__dfxbp_1",
             "sky130_fd_sc_hd__dfrtp_1", "sky130_fd_sc_hd__dlygate4sd3_1",
             "sky130_fd_sc_hd__and2_1", "sky130_fd_sc_hd__and2b_1",
             "sky130_fd_sc_hd__and3_1", "sky130_fd_sc_hd__and3b_1"]


class MeasureError(Exception):
    pass


# --------------------------------------------------------------------------
# Corners and model header
# --------------------------------------------------------------------------

def read_corners():
    spec = tomllib.loads(LIMITS.read_text())
    return {corner["name"]: corner for corner in spec["corner"]}


def spice_options():
    config = tomllib.loads(CONFIG.read_text())
    return config.get("spice", {}).get("options", "")


def model_header(corner, vdd, temp):
    process = corner["process"]
    res = {"high": "high", "low": "low"}.get(corner.get("res"), "nom")
    cap = {"high": "high", "low": "low"}.get(corner.get("cap"), "nom")
    rescap = {"nom": "typical"}
    lines = [f"* run at {process}, {vdd:g} V, {temp:g} C, res {res}, cap {cap}"]
    lines += [f".param {name}=0" for name in ("MC_MM_SWITCH", "MC_PR_SWITCH")]
    lines += [f".param {name}=1" for name in ("corner_factor", "process_mc_factor",
                                              "mismatch_factor")]
    files = [f"continuous/parameters_fet_{process}.spice",
             f"continuous/parameters_res_{res}.spice",
             f"continuous/parameters_cap_{cap}.spice"]
    files += [f"continuous/models_{kind}.spice"
              for kind in ("global", "fet", "bjt", "diodes", "resistors", "capacitors")]
    files += [f"corners/{process}.spice", f"corners/{process}/specialized_cells.spice"]
    pair = f"res_{rescap.get(res, res)}__cap_{rescap.get(cap, cap)}"
    files += [f"rescap/{pair}.spice", f"rescap/{pair}__lin.spice"]
    lines += [f".include {MODELS / name}" for name in files]
    lines += [f".option seed=1 {spice_options()}".rstrip(), f".temp {temp:g}",
              f".param vdd={vdd:g}"]
    return lines


def kit_cells():
    text = KIT_LIBRARY.read_text()
    cells = []
    for name in KIT_CELLS:
        match = re.search(rf"^\.subckt {name} .*?^\.ends\b.*?$", text, re.M | re.S | re.I)
        if not match:
            raise MeasureError(f"{KIT_LIBRARY}: no subcircuit {name}")
        cells += [f"* {name}", match.group(0), ""]
    return cells


# --------------------------------------------------------------------------
# Deck
# --------------------------------------------------------------------------

def levels(kind, edge):
    """Data before edge 0, the captured value at the test edge, and its opposite."""
    rising = edge == "rise"
    captured = rising if kind == "setup" else not rising
    return int(captured), int(not captured)


def pwl(points):
    return " ".join(f"{at:.4f}n {'{vdd}' if level else '0'}" for at, level in points)


def data_source(name, kind, edge, offset_ns):
    value, other = levels(kind, edge)
    changes = [(EDGE_NS[0] + SETTLE_NS, value), (EDGE_NS[1] + SETTLE_NS, other)]
    if kind == "setup":
        changes.append((EDGE_NS[3] - offset_ns, value))
    else:
        changes += [(EDGE_NS[2] + SETTLE_NS, value), (EDGE_NS[3] + offset_ns, other)]
    points = [(0.0, other)]
    level = other
    for at, new in changes:
        points += [(at - SLEW_NS / 2, level), (at + SLEW_NS / 2, new)]
        level = new
    return f"v{name} {name}_s 0 pwl({pwl(points)})"


def clock_source():
    points = [(0.0, 0)]
    for at in EDGE_NS:
        points += [(at - SLEW_NS / 2, 0), (at + SLEW_NS / 2, 1),
                   (at + HIGH_NS - SLEW_NS / 2, 1), (at + HIGH_NS + SLEW_NS / 2, 0)]
    return f"vclk clk_s 0 pwl({pwl(points)})"


def deck(corner, vdd, temp, kind, edge, offsets, waves):
    tested = {pin for pin, _ in PINS}
    lines = [f"* pin_timing {kind} of A, D, CE and WE, data {edge}, "
             f"{corner['name']} {vdd:g} V {temp:g} C",
             "* Typed out by benches/pin_timing.py."]
    lines += model_header(corner, vdd, temp)
    lines += kit_cells()
    lines += [f".include {ROOT / 'spice' / name}.sp"
              for name in ("predecoder", "col_decoder", "write_driver")]
    lines += ["",
              "* supplies",
              "vdd       vdd       0 {vdd}",
              "vdd_bench vdd_bench 0 {vdd}",
              "",
              "* stimulus, each through a kit buffer as in the access bench",
              clock_source(),
              "xbclk clk_s 0 0 vdd_bench vdd_bench clk sky130_fd_sc_hd__buf_2"]
    for pin, _ in PINS:
        lines += [data_source(pin, kind, edge, offsets[pin]),
                  f"xb{pin} {pin}_s 0 0 vdd_bench vdd_bench {pin} sky130_fd_sc_hd__buf_2"]

    # the macro's clock buffer and its twelve flops, as in nunas_macro and ctrl
    lines += ["", "* clock and input registers",
              "xclk clk 0 0 vdd vdd clk_i sky130_fd_sc_hd__clkbuf_4"]
    for bit in range(6):
        pin = f"a{bit}" if f"a{bit}" in tested else "0"
        lines.append(f"xra{bit} clk_i {pin} 0 0 vdd vdd ar{bit} sky130_fd_sc_hd__dfxtp_1")
    for bit in range(4):
        pin = f"d{bit}" if f"d{bit}" in tested else "0"
        lines.append(f"xrd{bit} clk_i {pin} 0 0 vdd vdd dr{bit} drb{bit} sky130_fd_sc_hd__dfxbp_1")
    lines += ["* The access sequence clears the CE register in the macro, long after",
              "* the edge. Its clear is held off here.",
              "xgo clk_i ce vdd 0 0 vdd vdd go sky130_fd_sc_hd__dfrtp_1",
              "xwe clk_i we 0 0 vdd vdd wer werb sky130_fd_sc_hd__dfxbp_1"]

    # what each register drives in the macro, every enable held low
    lines += ["", "* register loads, enables low",
              "xpda ar2 ar3 0 pa0 pa1 pa2 pa3 vdd 0 predecoder",
              "xpdb ar4 ar5 0 pb0 pb1 pb2 pb3 vdd 0 predecoder",
              "xcd ar0 ar1 0 0 hdr_b0 hdr_b1 hdr_b2 hdr_b3 sel0 sel1 sel2 sel3 "
              "sel_b0 sel_b1 sel_b2 sel_b3 vdd 0 col_decoder"]
    for bit in range(4):
        lines.append(f"xwd{bit} vdd vdd dr{bit} drb{bit} 0 0 write_driver")
    lines += ["xd1a go 0 0 vdd vdd t1 sky130_fd_sc_hd__dlygate4sd3_1",
              "xcs go 0 0 vdd vdd csen sky130_fd_sc_hd__buf_2",
              "xac go 0 0 0 vdd vdd acc sky130_fd_sc_hd__and2_1",
              "xsa wer go 0 0 0 vdd vdd sae_i sky130_fd_sc_hd__and3b_1",
              "xwa go 0 wer 0 0 vdd vdd wen_i sky130_fd_sc_hd__and3_1",
              "xrf go 0 0 0 vdd vdd rf_i sky130_fd_sc_hd__and2b_1"]

    saved = ["v(clk)"] + [f"v({pin})" for pin, _ in PINS] + [f"v({q})" for _, q in PINS]
    lines += ["", ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              f"save {' '.join(saved)}",
              f"tran {STEP_NS * 1000:g}p {STOP_NS:g}n",
              f"wrdata {waves} {' '.join(saved)}",
              "quit 0", ".endc", ".end", ""]
    return "\n".join(lines)


# --------------------------------------------------------------------------
# Waveform measures
# --------------------------------------------------------------------------

def read_waves(path):
    try:
        waves = macro_check.read_waves(path, [])
    except macro_check.CheckError as error:
        raise MeasureError(str(error)) from None
    if np.any(np.diff(waves["time"]) <= 0):
        raise MeasureError(f"{path}: time not increasing")
    return waves


def crossings(time, values, level, start, stop):
    """Times and directions (+1 rising, -1 falling) of each crossing in [start, stop]."""
    above = values > level
    found = []
    for index in np.nonzero(above[1:] != above[:-1])[0]:
        t0, t1 = time[index], time[index + 1]
        v0, v1 = values[index], values[index + 1]
        at = t0 + (level - v0) * (t1 - t0) / (v1 - v0)
        if start <= at <= stop:
            found.append((at, 1 if v1 > v0 else -1))
    return found


def one_crossing(time, values, level, start, stop, what):
    found = crossings(time, values, level, start, stop)
    if len(found) != 1:
        raise MeasureError(f"{what}: {len(found)} crossings between "
                           f"{start * 1e9:.2f} and {stop * 1e9:.2f} ns")
    return found[0]


def judge(wave, pin, q, kind, edge, vdd):
    """Pass or fail of the test edge, its clock to Q, and the pin's setup or hold."""
    for name in ("time", "v(clk)", f"v({pin})", f"v({q})"):
        if name not in wave:
            raise MeasureError(f"no column {name}")
    time, clock, data, out = wave["time"], wave["v(clk)"], wave[f"v({pin})"], wave[f"v({q})"]
    half = vdd / 2
    value, _ = levels(kind, edge)
    direction = 1 if value else -1
    ns = 1e-9

    # clock edges at the pin
    edges = [one_crossing(time, clock, half, (t - 1) * ns, (t + 1) * ns, f"CLK edge at {t:g} ns")
             for t in EDGE_NS]
    if any(sense != 1 for _, sense in edges):
        raise MeasureError("a CLK edge does not rise")
    clock_at = [at for at, _ in edges]

    # reference edge: Q moves to the captured value on edge 1
    q_at, sense = one_crossing(time, out, half, clock_at[1], clock_at[2], f"{q} after edge 1")
    if sense != direction:
        raise MeasureError(f"{q} moves the wrong way after edge 1")
    reference = q_at - clock_at[1]

    # Q must sit at the opposite value before the test edge
    before = np.interp(clock_at[3], time, out)
    if (before > half) == bool(value):
        raise MeasureError(f"{q} is not at the opposite value before the test edge")

    # the data pin's change nearest the test edge
    window = crossings(time, data, half, clock_at[2] + SETTLE_NS / 2 * ns, time[-1])
    if not window:
        raise MeasureError(f"no change of {pin} near the test edge")
    data_at = window[-1][0]
    constraint = clock_at[3] - data_at if kind == "setup" else data_at - clock_at[3]

    # test edge
    after = crossings(time, out, half, clock_at[3], time[-1])
    delay = after[0][0] - clock_at[3] if after else None
    passed = (len(after) == 1 and after[0][1] == direction
              and delay <= PUSHOUT * reference)
    return dict(passed=passed, constraint_ns=constraint / ns, reference_ns=reference / ns,
                delay_ns=None if delay is None else delay / ns)


def worst(results):
    """Largest constraint and where it was found, from (label, ns) pairs."""
    results = list(results)
    if not results:
        raise MeasureError("no result to take the worst of")
    for label, value in results:
        if value is None or not np.isfinite(value):
            raise MeasureError(f"{label}: no value")
    return max(results, key=lambda result: result[1])


# --------------------------------------------------------------------------
# Simulation and bisection
# --------------------------------------------------------------------------

def simulate(jobs):
    """Runs (deck, log) pairs, CORES at a time, and fails on any ngspice error."""
    started = []
    for deck_path, log_path in jobs:
        if len(started) >= CORES:
            started[-CORES].wait()
        with log_path.open("w") as handle:
            started.append(subprocess.Popen(["ngspice", "-b", deck_path.name],
                                            cwd=deck_path.parent, stdout=handle,
                                            stderr=subprocess.STDOUT))
    for process, (deck_path, log_path) in zip(started, jobs):
        if process.wait() != 0:
            raise MeasureError(f"{log_path}: ngspice exit code {process.returncode}")
        if re.search(r"^\s*error", log_path.read_text(errors="replace"), re.M | re.I):
            raise MeasureError(f"{log_path}: ngspice reported an error")


def run_step(folder, corner, vdd, temp, kind, step, offsets):
    """One simulation for each data edge with the given source offsets."""
    jobs, waves = [], {}
    for edge in EDGES:
        stem = f"{kind}_{edge}_{step}"
        waves[edge] = folder / f"{stem}.txt"
        deck_path = folder / f"{stem}.sp"
        deck_path.write_text(deck(corner, vdd, temp, kind, edge, offsets[edge], waves[edge].name))
        jobs.append((deck_path, folder / f"{stem}.log"))
    simulate(jobs)
    judged = {}
    for edge in EDGES:
        wave = read_waves(waves[edge])
        for pin, q in PINS:
            judged[edge, pin] = judge(wave, pin, q, kind, edge, vdd)
    return judged, waves


def characterise(out, corner, vdd, temp, kind):
    folder = out / f"{corner['name']}_{vdd:.2f}V_{temp:g}C"
    folder.mkdir(parents=True, exist_ok=True)

    # The kit's start-up file sets the compatibility mode that its models
    # need. Without it one bin of the delay cell's PMOS fails its model
    # check at ss and 0 C.
    (folder / ".spiceinit").write_text(SPINIT.read_text())
    bounds = {(edge, pin): [OFFSET_LOW_NS, OFFSET_HIGH_NS] for edge in EDGES for pin, _ in PINS}

    # both ends of the bracket must be on their own side
    for end, want in ((1, True), (0, False)):
        offsets = {edge: {pin: bounds[edge, pin][end] for pin, _ in PINS} for edge in EDGES}
        judged, waves = run_step(folder, corner, vdd, temp, kind, "high" if end else "low", offsets)
        for key, result in judged.items():
            if result["passed"] != want:
                raise MeasureError(f"{folder.name} {kind} {key}: offset "
                                   f"{bounds[key][end]:g} ns does not {'pass' if want else 'fail'}")
        if end:
            passing = dict(judged)
            reference = {key: result["reference_ns"] for key, result in judged.items()}
        for path in waves.values():
            path.unlink()

    for step in range(STEPS):
        offsets = {edge: {pin: sum(bounds[edge, pin]) / 2 for pin, _ in PINS} for edge in EDGES}
        judged, waves = run_step(folder, corner, vdd, temp, kind, step, offsets)
        for key, result in judged.items():
            bounds[key][1 if result["passed"] else 0] = offsets[key[0]][key[1]]
            if result["passed"]:
                passing[key] = result
        if step < STEPS - 1:
            for path in waves.values():
                path.unlink()

    rows = []
    for (edge, pin), result in sorted(passing.items()):
        rows.append(dict(corner=corner["name"], vdd=vdd, temp=temp, kind=kind, pin=pin,
                         edge=edge, constraint_ns=result["constraint_ns"],
                         reference_ns=reference[edge, pin], delay_ns=result["delay_ns"]))
    return rows


# --------------------------------------------------------------------------
# Table
# --------------------------------------------------------------------------

def write_table(out, rows):
    lines = ["# Setup and hold of the input pins", "",
             "Typed out by benches/pin_timing.py. Times at the pins, 50 % of VDD, in ns. "
             f"A capture passes with one transition of Q to the right value and clock to Q "
             f"at most {PUSHOUT:.2f} times that of a settled input.", "",
             "| kind | corner | vdd (V) | temp (C) | pin | data | constraint | "
             "clock to Q, settled | clock to Q, at the constraint |",
             "|---|---|---|---|---|---|---|---|---|"]
    for row in rows:
        lines.append(f"| {row['kind']} | {row['corner']} | {row['vdd']:.2f} | {row['temp']:g} | "
                     f"{row['pin'].upper()} | {row['edge']} | {row['constraint_ns']:.3f} | "
                     f"{row['reference_ns']:.3f} | {row['delay_ns']:.3f} |")
    lines += ["", "## Worst of each pin", "", "| kind | pin | worst | at |", "|---|---|---|---|"]
    for kind in KINDS:
        for pin, _ in PINS:
            found = [(f"{row['corner']} {row['vdd']:.2f} V {row['temp']:g} C {row['edge']}",
                      row["constraint_ns"]) for row in rows
                     if row["kind"] == kind and row["pin"] == pin]
            if found:
                label, value = worst(found)
                lines.append(f"| {kind} | {pin.upper()} | {value:.3f} | {label} |")
    (out / "table.md").write_text("\n".join(lines) + "\n")
    with (out / "values.csv").open("w") as handle:
        handle.write("kind,corner,vdd,temp,pin,edge,constraint_ns,reference_ns,delay_ns\n")
        for row in rows:
            handle.write(f"{row['kind']},{row['corner']},{row['vdd']:.2f},{row['temp']:g},"
                         f"{row['pin']},{row['edge']},{row['constraint_ns']:.4f},"
                         f"{row['reference_ns']:.4f},{row['delay_ns']:.4f}\n")


# --------------------------------------------------------------------------
# Main
# --------------------------------------------------------------------------

def main(argv):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("out", nargs="?", default="build/pin_timing")
    parser.add_argument("--corner", action="append")
    parser.add_argument("--kind", action="append", choices=KINDS)
    parser.add_argument("--at", action="append", help="VDD,TEMP")
    arguments = parser.parse_args(argv)

    corners = read_corners()
    names = arguments.corner or list(corners)
    unknown = [name for name in names if name not in corners]
    if unknown:
        raise SystemExit(f"pin_timing: no corner {', '.join(unknown)}")
    out = ROOT / arguments.out
    out.mkdir(parents=True, exist_ok=True)

    rows = []
    for kind in arguments.kind or KINDS:
        conditions = BOUNDS[kind]
        if arguments.at:
            conditions = [tuple(float(part) for part in at.split(",")) for at in arguments.at]
        for name in names:
            for vdd, temp in conditions:
                print(f"pin_timing: {kind} at {name} {vdd:g} V {temp:g} C", flush=True)
                rows += characterise(out, corners[name], vdd, temp, kind)
                write_table(out, rows)
    print((out / "table.md").read_text())


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except MeasureError as error:
        raise SystemExit(f"pin_timing: {error}")
