#!/usr/bin/env python3
# ==========================================================================
# bench.py  model testbench: block runs, model and comparison
# ==========================================================================

import os
import pathlib
import re
import subprocess
import sys
import tomllib

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "harness"))

import blocks                                  # noqa: E402
import nunas_model as model                    # noqa: E402
from butterfly import CurveError, column, read_table, static_noise_margin  # noqa: E402

LIMITS = "signoff/nunas.limits.toml"
AGREEMENT = "model.access_error_pct"


class BenchError(Exception):
    pass


def environment():
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD",
             "SIGNOFF_TEMP", "SIGNOFF_CORNER")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"{missing[0]} is not set; run the bench through signoff")
    return dict(folder=pathlib.Path(os.environ["SIGNOFF_DIR"]),
                header=str(pathlib.Path(os.environ["SIGNOFF_HEADER"]).resolve()),
                netlist=str(pathlib.Path(os.environ["SIGNOFF_NETLIST"]).resolve()),
                vdd=float(os.environ["SIGNOFF_VDD"]),
                temp=float(os.environ["SIGNOFF_TEMP"]),
                corner=os.environ["SIGNOFF_CORNER"],
                root=pathlib.Path.cwd())


# --------------------------------------------------------------------------
# Where the model meets the transistors
# --------------------------------------------------------------------------
# The whole-macro access deck takes minutes, so it runs only at the corner
# and condition of the agreement row, as the limits file gives them.

def compared_here(root, corner, vdd, temp):
    limits = tomllib.loads((root / LIMITS).read_text())
    rows = [row for row in limits.get("spec", []) if row.get("figure") == AGREEMENT]
    if len(rows) != 1:
        raise BenchError(f"{LIMITS} holds {len(rows)} rows on {AGREEMENT}, not one")
    row = rows[0]
    if row.get("at"):
        raise BenchError(f"the row on {AGREEMENT} has conditions the bench does not follow")
    corners = {c["name"]: c for c in limits.get("corner", [])}
    for name in row.get("corners", list(corners)):
        own = corners[name]
        if name == corner and abs(own["vdd"] - vdd) < 1e-6 and abs(own["temp"] - temp) < 1e-6:
            return True
    return False


def macro_access(env):
    """Clock to Q of benches/access.sp on the netlist signoff hands over."""
    root, folder = env["root"], env["folder"] / "access"
    folder.mkdir(parents=True, exist_ok=True)
    lines = ["* whole-macro access, benches/access.sp on the bench's netlist",
             "* Typed by model/bench.py.",
             f".include {env['header']}", f".include {env['netlist']}"]
    for line in (root / "benches" / "access.sp").read_text().splitlines():
        match = re.match(r"^\.include\s+(spice/\S+)\s*$", line)
        if match and match.group(1) == "spice/column.sp":
            continue
        if match:
            line = f".include {root / match.group(1)}"
        lines.append(line)
    (folder / "run.sp").write_text("\n".join(lines) + "\n")
    with (folder / "run.log").open("w") as log:
        status = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log,
                                stderr=subprocess.STDOUT).returncode
    if status != 0:
        raise BenchError(f"the access deck exited with {status}, see {folder / 'run.log'}")
    check = subprocess.run([sys.executable, str(root / "harness" / "macro_check.py"),
                            str(root / "benches" / "access.json"), str(folder)],
                           capture_output=True, text=True)
    (folder / "post.log").write_text(check.stdout + check.stderr)
    if check.returncode != 0:
        raise BenchError(f"macro_check failed: {check.stderr.strip()}")
    found = blocks.echoed(check.stdout, ["tacc_ns", "errors"])
    if found["errors"] != 0:
        raise BenchError(f"the access deck read {found['errors']:.0f} wrong bits")
    return found["tacc_ns"] * 1e-9


# --------------------------------------------------------------------------
# Access time
# --------------------------------------------------------------------------

def path_stages(table, read, edge, vdd, trip_v):
    time, half = table["time"], vdd / 2

    def rise(name, start):
        found = blocks.crossing(time, table[f"v({name})"], half, start, rising=True)
        if found is None:
            raise BenchError(f"{name} never rises in the read path")
        return found

    clock = rise("clk", edge - 1e-9)
    events = dict(clock=clock)
    for name in ("xctrl.go", "wlen", "pa0", "wl0", "xctrl.rwl", "xctrl.rdet", "sae"):
        events[name] = rise(name, clock)
    events["xctrl.rbl"] = blocks.crossing(time, table["v(xctrl.rbl)"], trip_v,
                                          events["xctrl.rwl"], rising=False)
    if events["xctrl.rbl"] is None:
        raise BenchError("the replica bitline never reaches the detector's trip")

    ends = []
    for bit in range(blocks.BITS):
        value = (read["data"] >> bit) & 1
        latch = rise(f"sq{bit}" if value else f"sqb{bit}", events["sae"])
        output = blocks.crossing(time, table[f"v(q{bit})"], half, latch, rising=bool(value))
        if output is None:
            raise BenchError(f"q{bit} never moves in the read path")
        ends.append((output - events["sae"], latch - events["sae"], output - latch))
    slowest = model.slowest([end[0] for end in ends])
    _, sense, output = next(end for end in ends if end[0] == slowest)
    return events, sense, output


def access_model(env, folder, figures):
    args = (env["header"], env["netlist"])
    vdd = env["vdd"]
    loads = blocks.capacitances(folder, *args, env["root"])
    read = blocks.read_sweep(folder, *args, vdd)
    read_vdd = float(np.interp(vdd, read["bitline_v"], read["read_a"]))
    table, schedule_read, edge = blocks.read_path(folder, *args, env["root"], loads, read, vdd)
    events, sense, output = path_stages(table, schedule_read, edge, vdd, read["trip_v"])
    path_access = events["sae"] + sense + output - events["clock"]

    # The wordline stage ends at the replica wordline, because the replica
    # and not the array's wordline times sense enable. The enable stage runs
    # from the replica bitline's trip through the detector and enable gates.
    stages = dict(
        wordline=events["xctrl.rwl"] - events["clock"],
        bitline=model.bitline_time(loads["replica_f"],
                                   blocks.replica_cells(env["root"] / "spice" / "ctrl.sp"),
                                   read["trip_v"], vdd, read["bitline_v"], read["read_a"]),
        enable=events["sae"] - events["xctrl.rbl"],
        sense=sense,
        output=output)
    access = model.access_time(stages)
    split = model.bitline_split(loads["bitline_f"], read["bitline_v"], read["read_a"], vdd,
                                events["sae"] - events["wl0"])

    ns = 1e9
    figures.update(
        access_ns=access * ns,
        wordline_ns=stages["wordline"] * ns,
        bitline_ns=stages["bitline"] * ns,
        enable_ns=stages["enable"] * ns,
        sense_ns=stages["sense"] * ns,
        output_ns=stages["output"] * ns,
        clock_go_ns=(events["xctrl.go"] - events["clock"]) * ns,
        restore_ns=(events["wlen"] - events["xctrl.go"]) * ns,
        predecode_ns=(events["pa0"] - events["wlen"]) * ns,
        driver_ns=(events["wl0"] - events["pa0"]) * ns,
        array_wordline_ns=(events["wl0"] - events["clock"]) * ns,
        replica_skew_ns=(events["xctrl.rwl"] - events["wl0"]) * ns,
        replica_fall_ns=(events["xctrl.rbl"] - events["xctrl.rwl"]) * ns,
        path_ns=path_access * ns,
        read_ua=read_vdd * 1e6,
        trip_v=read["trip_v"],
        replica_ff=loads["replica_f"] * 1e15,
        bitline_ff=loads["bitline_f"] * 1e15,
        wordline_ff=(blocks.COLUMNS * loads["wordline_column_f"] + loads["wordline_wire_f"]) * 1e15,
        split_mv=split * 1e3)
    return access


# --------------------------------------------------------------------------
# Retention current
# --------------------------------------------------------------------------

def retention_model(env, folder, figures):
    vdd = env["vdd"]
    sweep = blocks.leakage_sweep(folder, env["header"], env["netlist"], vdd)
    volts = sweep["rail_v"]
    rail = model.rail_voltage(volts, sweep["header_rail_a"], sweep["column_rail_a"])

    def at(name, where):
        return model.at_rail(volts, sweep[name], where)

    retention_paths = [at("header_vdd_a", rail), at("column_vdd_a", rail),
                       at("column_dataline_a", rail)]
    full_paths = [at("column_rail_a", vdd), at("header_vdd_a", vdd),
                  at("column_vdd_a", vdd), at("column_dataline_a", vdd)]
    retention, full, share = model.retention_share(blocks.COLUMNS, retention_paths, full_paths)
    figures.update(rail_v=rail, retention_pa=retention * 1e12, full_pa=full * 1e12,
                   retention_ratio_pct=share)
    return rail


# --------------------------------------------------------------------------
# Margin spread
# --------------------------------------------------------------------------

def lobes(files):
    curves = []
    for path in files:
        try:
            table = read_table(str(path))
            curves.append((column(table, "q"), column(table, "qb")))
        except CurveError as error:
            raise BenchError(str(error)) from error
    try:
        _, lobe_zero, lobe_one = static_noise_margin(*curves)
    except CurveError as error:
        raise BenchError(f"{files[0].name}: {error}") from error
    return lobe_zero, lobe_one


def margin_model(env, folder, rail, figures):
    devices, sigmas = blocks.threshold_sigmas(folder, env["header"], env["netlist"])
    files = blocks.butterflies(folder, env["header"], env["netlist"], rail, env["vdd"],
                               devices, sigmas)
    for device, _ in devices:
        figures[f"sigma_vt_{device}_mv"] = sigmas[device] * 1e3

    for condition in ("hold", "read"):
        nominal = lobes(files[(condition, "nominal")])
        plus = [lobes(files[(condition, f"{device}_plus")]) for device, _ in devices]
        minus = [lobes(files[(condition, f"{device}_minus")]) for device, _ in devices]
        spread = []
        for lobe in (0, 1):
            sigma, terms = model.lobe_spread([p[lobe] for p in plus], [m[lobe] for m in minus])
            spread.append((nominal[lobe], sigma, terms))
        rho = model.correlation(spread[0][2], spread[1][2], spread[0][1], spread[1][1])
        mean, sigma = model.minimum_moments(spread[0][0], spread[0][1],
                                            spread[1][0], spread[1][1], rho)
        figures.update({
            f"{condition}_nominal_mv": min(nominal) * 1e3,
            f"{condition}_lobe_q0_mv": spread[0][0] * 1e3,
            f"{condition}_lobe_q0_sigma_mv": spread[0][1] * 1e3,
            f"{condition}_lobe_q1_mv": spread[1][0] * 1e3,
            f"{condition}_lobe_q1_sigma_mv": spread[1][1] * 1e3,
            f"{condition}_lobe_correlation": rho,
            f"{condition}_mean_mv": mean * 1e3,
            f"{condition}_sigma_mv": sigma * 1e3,
            f"{condition}_4sigma_mv": model.four_sigma(mean, sigma) * 1e3})


# --------------------------------------------------------------------------
# Main
# --------------------------------------------------------------------------

def main():
    env = environment()
    folder = env["folder"] / "blocks"
    figures = {}
    rail = retention_model(env, folder, figures)
    margin_model(env, folder, rail, figures)
    access = access_model(env, folder, figures)

    if compared_here(env["root"], env["corner"], env["vdd"], env["temp"]):
        reference = macro_access(env)
        figures["access_bench_ns"] = reference * 1e9
        figures["access_error_pct"] = model.error_pct(access, reference)

    for name, value in figures.items():
        if not np.isfinite(value):
            raise BenchError(f"figure {name} is not a number")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, blocks.BlockError, model.ModelError, OSError, KeyError,
            ValueError, tomllib.TOMLDecodeError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        sys.exit(1)
