#!/usr/bin/env python3
# ==========================================================================
# bist.py  self-test testbenches in Icarus, and their figures
# ==========================================================================
"""Usage: bist.py [RUN_DIR]

RUN_DIR defaults to $SIGNOFF_DIR. Prints failures and unknown_outputs as
"name = number". A compile message, a crash, a time-out or any line that is
not understood is an error: the script exits non-zero and prints no figure.
"""

import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
RTL = ["rtl/march_bist.sv", "rtl/nunas_macro.sv"]
FAULT_MODEL = "benches/nunas_macro_faults.sv"
TIMEOUT = 300

CASE_LINE = re.compile(
    r"case +(\d+) +\S+ +done [01xz] +fail [01xz] +address +\S+ +bits [01xz]{4} +"
    r"(pass|FAIL (\d+) checks|not detectable: \S.*)")
PHASE_LINE = re.compile(r"phase +\S+ +samples +(\d+) +unknown bits (\d+)")
FAILURES_LINE = re.compile(r"failures = (\d+)")
UNKNOWN_LINE = re.compile(r"unknown_outputs = (\d+)")


class BenchError(Exception):
    pass


# --------------------------------------------------------------------------
# Parsing
# --------------------------------------------------------------------------

def parse_bench(text):
    """Failed checks of the March C- testbench, summed from its case lines."""
    lines = text.splitlines()
    if not lines:
        raise BenchError("testbench printed nothing")
    summary = FAILURES_LINE.fullmatch(lines[-1].strip())
    if not summary:
        raise BenchError(f"testbench did not end with its failures line: {lines[-1]!r}")

    counted = 0
    for number, line in enumerate(lines[:-1]):
        case = CASE_LINE.fullmatch(line.strip())
        if not case:
            raise BenchError(f"testbench line not understood: {line!r}")
        if int(case.group(1)) != number:
            raise BenchError(f"case {case.group(1)} out of order")
        if case.group(3):
            counted += int(case.group(3))
    if not lines[:-1]:
        raise BenchError("testbench ran no case")

    failures = int(summary.group(1))
    if failures != counted:
        raise BenchError(f"failures = {failures} but the cases add up to {counted}")
    return failures


def parse_reset(text):
    """Unknown output bits of the reset test, summed from its phase lines."""
    lines = text.splitlines()
    if not lines:
        raise BenchError("reset test printed nothing")
    summary = UNKNOWN_LINE.fullmatch(lines[-1].strip())
    if not summary:
        raise BenchError(f"reset test did not end with its unknown_outputs line: {lines[-1]!r}")

    counted = 0
    for line in lines[:-1]:
        phase = PHASE_LINE.fullmatch(line.strip())
        if not phase:
            raise BenchError(f"reset test line not understood: {line!r}")
        if int(phase.group(1)) == 0:
            raise BenchError(f"reset test phase without samples: {line!r}")
        counted += int(phase.group(2))
    if not lines[:-1]:
        raise BenchError("reset test ran no phase")

    unknown = int(summary.group(1))
    if unknown != counted:
        raise BenchError(f"unknown_outputs = {unknown} but the phases add up to {counted}")
    return unknown


# --------------------------------------------------------------------------
# Running
# --------------------------------------------------------------------------

def run(command, folder, what):
    try:
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True,
                                timeout=TIMEOUT)
    except OSError as error:
        raise BenchError(f"{what}: {error}") from error
    except subprocess.TimeoutExpired as error:
        raise BenchError(f"{what}: no end after {TIMEOUT} s") from error
    if result.returncode != 0:
        raise BenchError(f"{what}: exit code {result.returncode}\n{result.stdout}{result.stderr}")
    return result


# Icarus prints nothing for a clean compile, so any message fails the bench.
def simulate(name, sources, folder):
    program = folder / f"{name}.vvp"
    sources = [str(ROOT / path) for path in RTL + sources]
    compiled = run(["iverilog", "-g2012", "-Wall", "-o", str(program)] + sources,
                   folder, f"iverilog {name}")
    if compiled.stdout.strip() or compiled.stderr.strip():
        raise BenchError(f"iverilog {name}:\n{compiled.stdout}{compiled.stderr}")
    if not program.is_file():
        raise BenchError(f"iverilog {name} wrote no {program}")

    simulated = run(["vvp", "-n", str(program)], folder, f"vvp {name}")
    if simulated.stderr.strip():
        raise BenchError(f"vvp {name}:\n{simulated.stderr}")
    (folder / f"{name}.log").write_text(simulated.stdout)
    return simulated.stdout


def main(argv):
    if len(argv) > 2:
        raise BenchError("usage: bist.py [RUN_DIR]")
    folder = argv[1] if len(argv) == 2 else os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise BenchError("no run folder: give one or set SIGNOFF_DIR")
    folder = pathlib.Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)

    failures = parse_bench(simulate("bist_tb", [FAULT_MODEL, "benches/bist_tb.sv"], folder))
    unknown = parse_reset(simulate("bist_reset_tb", ["benches/bist_reset_tb.sv"], folder))

    print(f"failures = {failures}")
    print(f"unknown_outputs = {unknown}")


if __name__ == "__main__":
    try:
        main(sys.argv)
    except BenchError as error:
        print(f"bist.py: {error}", file=sys.stderr)
        sys.exit(1)
