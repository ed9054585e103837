#!/usr/bin/env python3
# ==========================================================================
# crossings.py  shortest benches at the corner crossings
# ==========================================================================

import csv
import os
import pathlib
import re
import resource
import shutil
import subprocess
import sys
import time
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent
CONFIG = "signoff/nunas.toml"
LIMITS = ROOT / "signoff/nunas.limits.toml"
OUT = ROOT / "build/crossings"
CORES = int(os.environ.get("CROSSINGS_CORES", "2"))

# process, vdd (V), temp (C)
CROSSINGS = [
    ("ss", 1.98, 0),
    ("ss", 1.62, 70),
    ("ff", 1.62, 70),
    ("ff", 1.98, 0),
    ("sf", 1.62, 70),
    ("sf", 1.98, 0),
    ("sf", 1.98, 70),
    ("fs", 1.62, 0),
    ("fs", 1.62, 70),
    ("fs", 1.98, 70),
]

# bench, mismatch samples, figures, {figure: specification row}
# signoff sim refuses --samples 1, so the mismatch benches run the two
# samples of seeds 1 and 2. The others run once with mismatch off.
BENCHES = [
    ("hold",      2, ["margin_mv", "rail_v"], {"margin_mv": "hold_mean"}),
    ("read",      2, ["margin_mv", "rail_v"], {"margin_mv": "read_mean"}),
    ("write",     2, ["margin_mv", "vcell_min_v"], {"margin_mv": "write_mean"}),
    ("retention", 0, ["ratio_pct", "vcell_mean_v", "vcell_min_v", "retention_pa",
                      "full_pa", "gmin_shift_mv"], {}),
    ("sense",     2, ["errors", "split_mv", "wl_to_sae_ns", "rail_v"], {"errors": "sense_mismatch"}),
    ("access",    0, ["tacc_ns", "restore_margin_ns", "errors", "wordline_delay_ns"],
     {"tacc_ns": "access_time"}),
]

# Writes at fs and 1.62 V, where the slow nfet access and write driver meet
# the fast pfet pull-up while the delay cells run near typical: the write
# window over 30 mismatch samples, and the write-then-read pattern.
WRITE_CROSSINGS = [("fs", 1.62, 0), ("fs", 1.62, 70)]
BENCHES += [
    ("write_time", 30, ["errors", "write_margin_ns", "flip_ns", "window_ns"], {},
     WRITE_CROSSINGS),
    ("function", 0, ["errors", "checked_bits", "halfsel_sag_mv", "halfsel_bitline_min_v",
                     "restore_violations"], {"errors": "write_read"}, WRITE_CROSSINGS),
]

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)\s*$")
RUN_AT = re.compile(r"^\* run at (\w+), ([0-9.]+) V, (-?[0-9.]+) C")
SEED = re.compile(r"^\.option .*\bseed=(\d+)")


# --------------------------------------------------------------------------
# Limits and corners
# --------------------------------------------------------------------------

def read_limits():
    spec = tomllib.loads(LIMITS.read_text())
    rows = {row["name"]: row for row in spec["spec"]}
    corners = {(c["process"], float(c["vdd"]), float(c["temp"])) for c in spec["corner"]}
    return rows, corners


def limit_text(row):
    if "min" in row:
        return f"at least {row['min']:g} {row['unit']}"
    return f"at most {row['max']:g} {row['unit']}"


# --------------------------------------------------------------------------
# One signoff sim
# --------------------------------------------------------------------------

def label(process, vdd, temp):
    return f"{process}_{vdd:.2f}V_{temp:g}C"


def simulate(bench, samples, process, vdd, temp):
    out = OUT / bench / label(process, vdd, temp)
    command = ["signoff", "sim", CONFIG, bench, "--corner", process,
               "--at", f"vdd={vdd:.2f}", "--at", f"temp={temp:g}",
               "-j", str(CORES), "--out", str(out.relative_to(ROOT))]
    if samples:
        command += ["--samples", str(samples)]
    print("$ " + " ".join(command), flush=True)

    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    start = time.monotonic()
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    wall = time.monotonic() - start
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)

    out.mkdir(parents=True, exist_ok=True)
    (out / "signoff.log").write_text(result.stdout + result.stderr)
    sys.stdout.write(result.stdout)
    sys.stderr.write(result.stderr)
    return out, result, wall, cpu


# --------------------------------------------------------------------------
# Figures of each run folder
# --------------------------------------------------------------------------

def read_run(folder, bench):
    figures, messages, header, seed, mismatch = {}, [], None, None, False
    deck = folder / "run.sp"
    if deck.is_file():
        for line in deck.read_text().splitlines():
            if header is None and RUN_AT.match(line):
                header = RUN_AT.match(line).groups()
            if SEED.match(line):
                seed = int(SEED.match(line).group(1))
            if "MC_MM_SWITCH=1" in line:
                mismatch = True
    for name in ("run.log", "post.log"):
        path = folder / name
        if not path.is_file():
            continue
        for line in path.read_text(errors="replace").splitlines():
            match = FIGURE.match(line)
            if match:
                figures[match.group(1)] = float(match.group(2))
            elif line.startswith((f"{bench}:", "macro_check:")) or "rror" in line:
                messages.append(line.strip())
    return figures, messages, header, seed if mismatch else None


def judge_run(bench, wanted, folder, process, vdd, temp, report):
    figures, messages, header, seed = read_run(folder, bench)
    problems = [line.strip() for line in report.splitlines()
                if f"/{folder.name}/" in line and not line.startswith("row ")]
    if header is None:
        problems.append("run.sp has no '* run at' line")
    elif (header[0], float(header[1]), float(header[2])) != (process, vdd, float(temp)):
        problems.append(f"ran at {header[0]} {header[1]} V {header[2]} C")
    missing = [name for name in wanted if name not in figures]
    if missing:
        problems.append("no " + ", ".join(missing))
    if problems and messages:
        problems.append(messages[-1])
    return dict(folder=folder.name, seed=seed, figures=figures, problems=problems)


# --------------------------------------------------------------------------
# Table
# --------------------------------------------------------------------------

def number(value):
    if value is None:
        return ""
    if value == int(value) and abs(value) < 1e6:
        return f"{int(value)}"
    return f"{value:.4g}"


def write_table(records, rows, commit, total_wall, total_cpu):
    lines = [f"# Crossings on commit {commit}", "",
             "The drawn column's extraction where a testbench holds the column, the other "
             "blocks' schematics. Figures as printed by each run; a failed run shows its message.", ""]
    for bench, samples, wanted, limited, *_ in BENCHES:
        heading = ["process", "vdd (V)", "temp (C)", "seed"] + wanted
        heading += ["limit"] * len(limited) + ["run"]
        lines += [f"## {bench}", "", "| " + " | ".join(heading) + " |",
                  "|" + "---|" * len(heading)]
        for record in records:
            if record["bench"] != bench:
                continue
            for run in record["runs"]:
                cells = [record["process"], f"{record['vdd']:.2f}", f"{record['temp']:g}",
                         "none" if run["seed"] is None else str(run["seed"])]
                cells += [number(run["figures"].get(name)) for name in wanted]
                cells += [limit_text(rows[row]) for row in limited.values()]
                cells.append("; ".join(run["problems"]) or "ran")
                lines.append("| " + " | ".join(cells) + " |")
        lines.append("")

    lines += ["## Cost", "", "| bench | process | vdd (V) | temp (C) | exit | wall (s) | CPU (s) |",
              "|---|---|---|---|---|---|---|"]
    for record in records:
        lines.append(f"| {record['bench']} | {record['process']} | {record['vdd']:.2f} | "
                     f"{record['temp']:g} | {record['exit']} | {record['wall']:.0f} | {record['cpu']:.0f} |")
    lines += ["", f"Total: {total_wall:.0f} s wall, {total_cpu:.0f} s CPU.", ""]
    (OUT / "table.md").write_text("\n".join(lines))

    with (OUT / "figures.csv").open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["bench", "process", "vdd", "temp", "seed", "figure", "value"])
        for record in records:
            for run in record["runs"]:
                for name, value in sorted(run["figures"].items()):
                    writer.writerow([record["bench"], record["process"], record["vdd"],
                                     record["temp"], run["seed"], name, value])


# --------------------------------------------------------------------------
# Main
# --------------------------------------------------------------------------

def main():
    rows, corners = read_limits()
    for crossing in CROSSINGS:
        if (crossing[0], crossing[1], float(crossing[2])) in corners:
            sys.exit(f"crossings: {crossing} is already a corner of the configuration")

    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT,
                            capture_output=True, text=True, check=True).stdout.strip()
    dirty = subprocess.run(["git", "status", "--porcelain", "--", "spice", "benches", "harness", "signoff"],
                           cwd=ROOT, capture_output=True, text=True, check=True).stdout.strip()
    if dirty:
        commit += " (with uncommitted changes)"

    shutil.rmtree(OUT, ignore_errors=True)
    OUT.mkdir(parents=True)

    records, failures = [], 0
    start = time.monotonic()
    cpu_start = resource.getrusage(resource.RUSAGE_CHILDREN)
    for bench, samples, wanted, _, *where in BENCHES:
        for process, vdd, temp in (where[0] if where else CROSSINGS):
            out, result, wall, cpu = simulate(bench, samples, process, vdd, temp)
            folders = sorted((out / "spec" / bench).glob("*")) if (out / "spec" / bench).is_dir() else []
            report = result.stdout + result.stderr
            runs = [judge_run(bench, wanted, folder, process, vdd, temp, report)
                    for folder in folders]
            if not runs:
                last = report.strip().splitlines()
                runs = [dict(folder="", seed=None, figures={},
                             problems=["no run folder: " + (last[-1] if last else "no output")])]
            failures += sum(1 for run in runs if run["problems"])
            records.append(dict(bench=bench, process=process, vdd=vdd, temp=temp,
                                exit=result.returncode, wall=wall, cpu=cpu, runs=runs))

    cpu_end = resource.getrusage(resource.RUSAGE_CHILDREN)
    total_cpu = (cpu_end.ru_utime - cpu_start.ru_utime) + (cpu_end.ru_stime - cpu_start.ru_stime)
    total_wall = time.monotonic() - start
    write_table(records, rows, commit, total_wall, total_cpu)
    print(f"crossings: {OUT.relative_to(ROOT)}/table.md, {total_wall:.0f} s wall, {total_cpu:.0f} s CPU")

    if failures:
        print(f"crossings: {failures} runs failed to give their figures", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
