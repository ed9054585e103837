#!/usr/bin/env python3
# ==========================================================================
# plots.py  datasheet curves from testbench runs
# ==========================================================================
"""Draws doc/figures/*.png from the run folders of two testbenches.

Usage: plots.py SPLIT_RUN_DIR SPLIT_RUN_NAME ACCESS_RUN_DIR ACCESS_RUN_NAME
"""

import pathlib
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

FIGURES = pathlib.Path(__file__).resolve().parent / "figures"


def split_figures(run_dir):
    figures = {}
    for line in (pathlib.Path(run_dir) / "run.log").read_text().splitlines():
        match = re.match(r"^(\w+)_(\d+) = (\S+)$", line.strip())
        if match:
            name, tag, value = match.groups()
            figures.setdefault(name, {})[int(tag) / 10] = float(value)
    if not figures.get("total_pa"):
        raise SystemExit(f"{run_dir}: no split figures")
    return figures


def leakage_split(run_dir, run_name):
    figures = split_figures(run_dir)
    rails = sorted(figures["total_pa"])
    fig, ax = plt.subplots(figsize=(5.5, 3.6), dpi=100)
    for name, label in (("total_pa", "total"), ("pull_down_pa", "pull-down"),
                        ("junction_pa", "junctions and remainder"), ("pull_up_pa", "pull-up"),
                        ("access0_pa", "access, 0 side")):
        ax.semilogy(rails, [figures[name][v] for v in rails], marker="o", ms=3, label=label)
    ax.set_xlabel("vcell (V)")
    ax.set_ylabel("leakage of one cell (pA)")
    ax.set_title(f"Cell leakage split, tt 1.8 V 70 C ({run_name})", fontsize=9)
    ax.grid(True, which="both", alpha=0.3)
    ax.legend(fontsize=8)
    fig.tight_layout()
    fig.savefig(FIGURES / "leakage_split.png")


def first_read(run_dir, run_name):
    path = pathlib.Path(run_dir) / "waves.txt"
    with path.open() as handle:
        names = handle.readline().split()
        data = np.loadtxt(handle)
    wave = {name: data[:, i] for i, name in enumerate(names)}
    time = wave["time"] * 1e9
    keep = (time > 9) & (time < 16)
    fig, ax = plt.subplots(figsize=(5.5, 3.6), dpi=100)
    for name, label in (("v(clk)", "CLK"), ("v(x1.xarr.xcol0.vcell)", "vcell, selected column"),
                        ("v(x1.xarr.xcol1.vcell)", "vcell, half-selected column"),
                        ("v(x1.wl0)", "wordline 0"), ("v(q0)", "Q0 (reads 1)"),
                        ("v(q1)", "Q1 (reads 0)")):
        ax.plot(time[keep], wave[name][keep], label=label)
    ax.set_xlabel("time (ns)")
    ax.set_ylabel("V")
    ax.set_title(f"First read after a sleep, ss 1.62 V 0 C ({run_name})", fontsize=9)
    ax.grid(True, alpha=0.3)
    ax.legend(fontsize=7, loc="center right")
    fig.tight_layout()
    fig.savefig(FIGURES / "first_read_ss.png")


if __name__ == "__main__":
    if len(sys.argv) != 5:
        raise SystemExit(__doc__)
    FIGURES.mkdir(exist_ok=True)
    leakage_split(sys.argv[1], sys.argv[2])
    first_read(sys.argv[3], sys.argv[4])
