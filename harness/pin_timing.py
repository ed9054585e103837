#!/usr/bin/env python3
# ==========================================================================
# pin_timing.py  setup and hold of the macro's input pins
# ==========================================================================
"""Setup or hold of A, D, CE and WE against CLK, by bisection."""

import argparse
import csv
import os
import pathlib
import re
import subprocess
import sys

import numpy as np

import macro_check

CORES = 2

# pin, its tested flop's output
PINS = [("a0", "ar0"), ("d0", "dr0"), ("ce", "go"), ("we", "wer")]
EDGES = ["rise", "fall"]
KINDS = ["setup", "hold"]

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

# blocks that the input registers drive, each port by name
# A port that the block has and the bench does not name, or the reverse,
# stops the bench, so that a changed block is never wired by position.
LOADS = [("xpda", "predecoder", dict(a0="ar2", a1="ar3", en="0", vdd="vdd", vss="0",
                                     **{f"p{k}": f"pa{k}" for k in range(4)})),
         ("xpdb", "predecoder", dict(a0="ar4", a1="ar5", en="0", vdd="vdd", vss="0",
                                     **{f"p{k}": f"pb{k}" for k in range(4)})),
         ("xcd", "col_decoder", dict(a0="ar0", a1="ar1", hen="0", csen="0", vdd="vdd", vss="0",
                                     **{f"{net}{k}": f"{net}{k}" for k in range(4)
                                        for net in ("hdr_b", "tie_b", "sel", "sel_b")}))]
LOADS += [(f"xwd{bit}", "write_driver", dict(dl="vdd", dlb="vdd", d=f"dr{bit}", db=f"drb{bit}",
                                            wen="0", vss="0"))
          for bit in range(4)]

TIMES = ["constraint_ns", "reference_ns", "delay_ns"]
COLUMNS = ["kind", "corner", "vdd", "temp", "pin", "edge", *TIMES]
ROWS_FILE = "pin_timing.csv"


class MeasureError(Exception):
    pass


# --------------------------------------------------------------------------
# Run from signoff
# --------------------------------------------------------------------------

def environment():
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER",
             "SIGNOFF_VDD", "SIGNOFF_TEMP")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise MeasureError(f"{missing[0]} is not set; run the bench through signoff")
    try:
        vdd, temp = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"])
    except ValueError as error:
        raise MeasureError(f"supply or temperature from signoff: {error}") from None
    return dict(folder=pathlib.Path(os.environ["SIGNOFF_DIR"]),
                header=pathlib.Path(os.environ["SIGNOFF_HEADER"]).resolve(),
                netlist=pathlib.Path(os.environ["SIGNOFF_NETLIST"]).resolve(),
                corner=os.environ["SIGNOFF_CORNER"], vdd=vdd, temp=temp)


def subcircuit_ports(text):
    """Port names of every subcircuit of a netlist, by name."""
    text = re.sub(r"\n\+", " ", text)
    ports = {}
    for line in text.splitlines():
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt":
            ports[words[1]] = [word for word in words[2:] if "=" not in word]
    return ports


def instance(ports, label, block, nets):
    if block not in ports:
        raise MeasureError(f"the netlist has no subcircuit {block}")
    extra = [port for port in ports[block] if port not in nets]
    absent = [port for port in nets if port not in ports[block]]
    if extra or absent or len(ports[block]) != len(nets):
        raise MeasureError(f"{block} has the ports {' '.join(ports[block])}; the bench "
                           f"leaves out {' '.join(extra) or 'none'} and names "
                           f"{' '.join(absent) or 'none'} in addition")
    return f"{label} {' '.join(nets[port] for port in ports[block])} {block}"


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


def deck(run, ports, kind, edge, offsets, waves):
    tested = {pin for pin, _ in PINS}
    lines = [f"* pin_timing {kind} of A, D, CE and WE, data {edge}, "
             f"{run['corner']} {run['vdd']:g} V {run['temp']:g} C",
             "* Typed out by harness/pin_timing.py.",
             f".include {run['header']}",
             f".include {run['netlist']}",
             "",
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

    # The clock buffer and the twelve flops are typed here as nunas_macro and
    # ctrl place them, and not taken from those blocks, so that a change of
    # the control block's ports does not reach this bench.
    lines += ["", "* clock and input registers",
              "xclk clk 0 0 vdd vdd clk_i sky130_fd_sc_hd__clkbuf_4"]
    for bit in range(6):
        pin = f"a{bit}" if f"a{bit}" in tested else "0"
        lines.append(f"xra{bit} clk_i {pin} 0 0 vdd vdd ar{bit} sky130_fd_sc_hd__dfxtp_1")
    for bit in range(4):
        pin = f"d{bit}" if f"d{bit}" in tested else "0"
        lines.append(f"xrd{bit} clk_i {pin} 0 0 vdd vdd dr{bit} drb{bit} sky130_fd_sc_hd__dfxbp_1")
    # In the macro go is cleared long before the next edge, so CE reaches
    # the register through its and2 with the other input high.
    lines += ["* The access sequence clears the CE register in the macro, long after",
              "* the edge. Its clear is held off here.",
              "xga ce vdd 0 0 vdd vdd ce_go sky130_fd_sc_hd__and2_1",
              "xgo clk_i ce_go vdd 0 0 vdd vdd go sky130_fd_sc_hd__dfrtp_1",
              "xwe clk_i we 0 0 vdd vdd wer werb sky130_fd_sc_hd__dfxbp_1"]

    # what each register drives in the macro, every enable held low
    lines += ["", "* register loads, enables low"]
    lines += [instance(ports, label, block, nets) for label, block, nets in LOADS]
    lines += ["* the gates on go, go_b, wer and werb, copied from ctrl",
              "xgi go 0 0 vdd vdd go_b sky130_fd_sc_hd__inv_1",
              "xgl 0 go_b 0 0 vdd vdd ce_load sky130_fd_sc_hd__and2_1",
              "xls1 go_b 0 0 0 vdd vdd wlseen sky130_fd_sc_hd__nor2_1",
              "xcl1 go_b 0 0 0 vdd vdd cl sky130_fd_sc_hd__nor2_1",
              "xd1a go 0 0 vdd vdd t1 sky130_fd_sc_hd__dlygate4sd3_1",
              "xhn go 0 0 vdd vdd hen_load sky130_fd_sc_hd__buf_2",
              "xcs go vdd vdd 0 0 0 vdd vdd csen sky130_fd_sc_hd__and4_2",
              "xac go 0 vdd vdd 0 0 vdd vdd acc sky130_fd_sc_hd__and4_1",
              "xpo go 0 vdd 0 0 vdd vdd pre_i sky130_fd_sc_hd__and3_1",
              "xsa 0 go werb 0 0 vdd vdd sae_b sky130_fd_sc_hd__nand3_2",
              "xwa 0 wer 0 0 vdd vdd wen_i sky130_fd_sc_hd__and2_1",
              "xwo werb 0 0 0 0 vdd vdd wend_b sky130_fd_sc_hd__o21ai_1"]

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


def run_step(run, ports, kind, step, offsets):
    """One simulation for each data edge with the given source offsets."""
    folder = run["folder"]
    jobs, waves = [], {}
    for edge in EDGES:
        stem = f"{kind}_{edge}_{step}"
        waves[edge] = folder / f"{stem}.txt"
        deck_path = folder / f"{stem}.sp"
        deck_path.write_text(deck(run, ports, kind, edge, offsets[edge], waves[edge].name))
        jobs.append((deck_path, folder / f"{stem}.log"))
    simulate(jobs)
    judged = {}
    for edge in EDGES:
        wave = read_waves(waves[edge])
        for pin, q in PINS:
            judged[edge, pin] = judge(wave, pin, q, kind, edge, run["vdd"])
    return judged, waves


def characterise(run, kind):
    ports = subcircuit_ports(run["netlist"].read_text())
    bounds = {(edge, pin): [OFFSET_LOW_NS, OFFSET_HIGH_NS] for edge in EDGES for pin, _ in PINS}

    # both ends of the bracket must be on their own side
    for end, want in ((1, True), (0, False)):
        offsets = {edge: {pin: bounds[edge, pin][end] for pin, _ in PINS} for edge in EDGES}
        judged, waves = run_step(run, ports, kind, "high" if end else "low", offsets)
        for key, result in judged.items():
            if result["passed"] != want:
                raise MeasureError(f"{kind} {key}: offset {bounds[key][end]:g} ns does not "
                                   f"{'pass' if want else 'fail'}")
        if end:
            passing = dict(judged)
            reference = {key: result["reference_ns"] for key, result in judged.items()}
        for path in waves.values():
            path.unlink()

    for step in range(STEPS):
        offsets = {edge: {pin: sum(bounds[edge, pin]) / 2 for pin, _ in PINS} for edge in EDGES}
        judged, waves = run_step(run, ports, kind, step, offsets)
        for key, result in judged.items():
            bounds[key][1 if result["passed"] else 0] = offsets[key[0]][key[1]]
            if result["passed"]:
                passing[key] = result
        if step < STEPS - 1:
            for path in waves.values():
                path.unlink()

    rows = []
    for (edge, pin), result in sorted(passing.items()):
        rows.append(dict(kind=kind, corner=run["corner"], vdd=run["vdd"], temp=run["temp"],
                         pin=pin, edge=edge, constraint_ns=result["constraint_ns"],
                         reference_ns=reference[edge, pin], delay_ns=result["delay_ns"]))
    return rows


# --------------------------------------------------------------------------
# Tables
# --------------------------------------------------------------------------

def write_rows(path, rows):
    with open(path, "w") as handle:
        handle.write(",".join(COLUMNS) + "\n")
        for row in rows:
            handle.write(f"{row['kind']},{row['corner']},{row['vdd']:.2f},{row['temp']:g},"
                         f"{row['pin']},{row['edge']},{row['constraint_ns']:.4f},"
                         f"{row['reference_ns']:.4f},{row['delay_ns']:.4f}\n")


def read_rows(path):
    """Rows of one run's table, every field present and every time finite."""
    try:
        with open(path, newline="") as handle:
            reader = csv.DictReader(handle)
            if reader.fieldnames != COLUMNS:
                raise MeasureError(f"{path}: columns {reader.fieldnames}, not {COLUMNS}")
            rows = list(reader)
    except OSError as error:
        raise MeasureError(f"{path}: {error.strerror}") from None
    if not rows:
        raise MeasureError(f"{path}: no rows")
    for number, row in enumerate(rows, 2):
        if None in row or None in row.values():
            raise MeasureError(f"{path}, line {number}: {len(COLUMNS)} fields expected")
        if row["kind"] not in KINDS or row["edge"] not in EDGES:
            raise MeasureError(f"{path}, line {number}: kind {row['kind']}, edge {row['edge']}")
        try:
            for name in ("vdd", "temp", *TIMES):
                row[name] = float(row[name])
        except ValueError as error:
            raise MeasureError(f"{path}, line {number}: {error}") from None
        if not all(np.isfinite(row[name]) for name in TIMES):
            raise MeasureError(f"{path}, line {number}: a time is not finite")
    return rows


def gather(out):
    """Rows of every run of the pin benches under a folder of signoff sim runs.

    A run folder is one that holds signoff's command log, and each of them
    must hold its table.
    """
    runs = sorted(log.parent for log in pathlib.Path(out).glob("**/spec/pin_*/*/command.log"))
    if not runs:
        raise MeasureError(f"{out}: no run of pin_setup or pin_hold")
    rows = []
    for folder in runs:
        rows += read_rows(folder / ROWS_FILE)
    return rows


def write_table(out, rows):
    lines = ["# Setup and hold of the input pins", "",
             "Typed out by harness/pin_timing.py. Times at the pins, 50 % of VDD, in ns. "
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
    lines += ["", "## Worst of each corner and supply", "",
              "| kind | corner | vdd (V) | worst | at |", "|---|---|---|---|---|"]
    groups = sorted({(row["kind"], row["corner"], row["vdd"]) for row in rows})
    for kind, corner, vdd in groups:
        found = [(f"{row['pin'].upper()} {row['temp']:g} C {row['edge']}", row["constraint_ns"])
                 for row in rows
                 if (row["kind"], row["corner"], row["vdd"]) == (kind, corner, vdd)]
        label, value = worst(found)
        lines.append(f"| {kind} | {corner} | {vdd:.2f} | {value:.3f} | {label} |")
    (out / "table.md").write_text("\n".join(lines) + "\n")
    write_rows(out / "values.csv", rows)


# --------------------------------------------------------------------------
# Main
# --------------------------------------------------------------------------

def main(argv):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    actions = parser.add_subparsers(dest="action", required=True)
    for kind in KINDS:
        actions.add_parser(kind, help=f"{kind} at the corner and condition that signoff sets")
    table = actions.add_parser("table", help="worst of each pin over the runs in a folder")
    table.add_argument("out")
    arguments = parser.parse_args(argv)

    if arguments.action == "table":
        out = pathlib.Path(arguments.out)
        write_table(out, gather(out))
        print((out / "table.md").read_text())
        return

    run = environment()
    rows = characterise(run, arguments.action)
    write_rows(run["folder"] / ROWS_FILE, rows)
    for row in rows:
        print(f"{row['pin']}_{row['edge']}_ns = {row['constraint_ns']:.4f}")
    for row in rows:
        print(f"{row['pin']}_{row['edge']}_clock_q_ns = {row['reference_ns']:.4f}")
    print(f"worst_ns = {worst((row['pin'], row['constraint_ns']) for row in rows)[1]:.4f}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except MeasureError as error:
        print(f"pin_timing: {error}", file=sys.stderr)
        sys.exit(1)
