#!/usr/bin/env python3
# ==========================================================================
# plots.py  datasheet curves from testbench runs
# ==========================================================================
"""Draws doc/figures/*.png from testbench run folders.

Usage: plots.py split RUN_DIR RUN_NAME
       plots.py first-read RUN_DIR RUN_NAME
       plots.py margins SPEC_DIR RUN_NAME

RUN_DIR is one run folder of signoff sim (split at tt 70 C, access at ss).
SPEC_DIR holds the hold, read and write folders of a run with 30 samples.
"""

import pathlib
import re
import statistics
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

FIGURES = pathlib.Path(__file__).resolve().parent / "figures"
LIMIT = dict(color="crimson", linestyle="--", linewidth=1)

# bench, title, limit (mV), source
MARGINS = [("hold", "Hold margin", 50, "schematic cell, extracted column's rail"),
           ("read", "Half-selected read margin", 30, "schematic cell, extracted column's rail"),
           ("write", "Write margin", 100, "extracted column")]

RUN_AT = re.compile(r"^\* run at (\w+), ([0-9.]+) V, (-?[0-9.]+) C")
SEED = re.compile(r"^\.option .*\bseed=(\d+)")
MARGIN = re.compile(r"^margin_mv = ([-+0-9.eE]+)$")


# --------------------------------------------------------------------------
# Leakage split of one cell
# --------------------------------------------------------------------------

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

    # The 40 % row is a share of the array, drawn here on one cell's total.
    ax.axhline(0.40 * figures["total_pa"][max(rails)], **LIMIT, label="40 % of full-rail total")
    ax.set_xlabel("vcell (V)")
    ax.set_ylabel("leakage of one cell (pA)")
    ax.set_title(f"Cell leakage split, tt 1.8 V 70 C, schematic cell\n{run_name}", fontsize=9)
    ax.grid(True, which="both", alpha=0.3)
    ax.legend(fontsize=7)
    fig.tight_layout()
    fig.savefig(FIGURES / "leakage_split.png")


# --------------------------------------------------------------------------
# First read after a sleep
# --------------------------------------------------------------------------

def first_read(run_dir, run_name):
    path = pathlib.Path(run_dir) / "waves.txt"
    with path.open() as handle:
        names = handle.readline().split()
        data = np.loadtxt(handle)
    wave = {name: data[:, i] for i, name in enumerate(names)}
    time = wave["time"] * 1e9
    vdd = wave["v(vdd)"][0] if "v(vdd)" in wave else max(wave["v(clk)"])
    keep = (time > 9.5) & (time < 22)
    fig, ax = plt.subplots(figsize=(5.5, 3.6), dpi=100)
    for name, label in (("v(clk)", "CLK"), ("v(x1.xarr.xcol0.vcell)", "vcell, selected column"),
                        ("v(x1.xarr.xcol1.vcell)", "vcell, half-selected column"),
                        ("v(x1.xarr.xcol1.bl)", "bl, half-selected column"),
                        ("v(x1.xarr.xcol1.blb)", "blb, half-selected column"),
                        ("v(x1.tie_b0)", "tie_b, selected column"),
                        ("v(x1.wl0)", "wordline 0"), ("v(q0)", "Q0 (reads 1)"),
                        ("v(q1)", "Q1 (reads 0)")):
        ax.plot(time[keep], wave[name][keep], label=label)

    # limits: restore level and the access time from the clock's edge
    clock = time[np.argmax((wave["v(clk)"] > vdd / 2) & (time > 9))]
    ax.axhline(vdd - 0.05, **LIMIT, label="VDD - 50 mV")
    ax.axvline(clock + 6.0, color="crimson", linestyle=":", linewidth=1, label="CLK + 6 ns")
    ax.set_xlabel("time (ns)")
    ax.set_ylabel("V")
    ax.set_title(f"First read after a sleep, ss 1.62 V 0 C, extracted column\n{run_name}",
                 fontsize=9)
    ax.grid(True, alpha=0.3)
    ax.legend(fontsize=6.5, loc="center right")
    fig.tight_layout()
    fig.savefig(FIGURES / "first_read_ss.png")


# --------------------------------------------------------------------------
# Margin distributions
# --------------------------------------------------------------------------

def margin_samples(spec_dir, bench):
    """Per-sample margins (mV) of one bench, by (process, vdd, temp)."""
    samples = {}
    for folder in sorted((pathlib.Path(spec_dir) / bench).iterdir()):
        deck = folder / "run.sp"
        post = folder / "post.log"
        if not deck.is_file() or not post.is_file():
            raise SystemExit(f"{folder}: no run.sp or post.log")
        header = RUN_AT.match(deck.read_text().splitlines()[0])
        seeds = [SEED.match(line) for line in deck.read_text().splitlines()]
        margins = [MARGIN.match(line.strip()) for line in post.read_text().splitlines()]
        margins = [float(match.group(1)) for match in margins if match]
        seeds = [int(match.group(1)) for match in seeds if match]
        if not header or len(margins) != 1 or not seeds:
            raise SystemExit(f"{folder}: no condition, seed or single margin")
        condition = (header.group(1), float(header.group(2)), float(header.group(3)))
        samples.setdefault(condition, {})[seeds[0]] = margins[0]
    if not samples:
        raise SystemExit(f"{spec_dir}/{bench}: no samples")
    return {condition: np.array([by_seed[seed] for seed in sorted(by_seed)])
            for condition, by_seed in samples.items()}


def four_sigma(values):
    return values.mean() - 4 * values.std(ddof=1)


def margins(spec_dir, run_name):
    fig, axes = plt.subplots(1, 3, figsize=(9.0, 3.3), dpi=100)
    normal = statistics.NormalDist()
    for ax, (bench, title, limit, source) in zip(axes, MARGINS):
        samples = margin_samples(spec_dir, bench)
        condition = min(samples, key=lambda key: four_sigma(samples[key]))
        values = np.sort(samples[condition])
        count = len(values)
        mean, sigma = values.mean(), values.std(ddof=1)
        quantiles = [normal.inv_cdf((rank + 0.625) / (count + 0.25)) for rank in range(count)]
        line = np.linspace(-4.2, 2.5, 2)

        ax.plot(values, quantiles, "o", ms=3, label=f"{count} samples")
        ax.plot(mean + sigma * line, line, color="gray", linewidth=1,
                label=f"normal fit, {mean:.0f} mV, {sigma:.1f} mV")
        ax.plot([mean - 4 * sigma], [-4], "s", color="black", ms=4,
                label=f"mean - 4 sigma {mean - 4 * sigma:.0f} mV")
        ax.axvline(limit, **LIMIT, label=f"limit {limit} mV")
        process, vdd, temp = condition
        ax.set_title(f"{title}\n{process} {vdd:g} V {temp:g} C, {source}", fontsize=7.5)
        ax.set_xlabel("margin (mV)")
        ax.set_ylim(-4.5, 3)
        ax.grid(True, alpha=0.3)
        ax.legend(fontsize=6, loc="upper left")
    axes[0].set_ylabel("normal quantile")
    fig.suptitle(f"Cell margins at each row's worst condition ({run_name})", fontsize=9)
    fig.tight_layout()
    fig.savefig(FIGURES / "margins.png")


# --------------------------------------------------------------------------
# Main
# --------------------------------------------------------------------------

PLOTS = {"split": leakage_split, "first-read": first_read, "margins": margins}

if __name__ == "__main__":
    if len(sys.argv) != 4 or sys.argv[1] not in PLOTS:
        raise SystemExit(__doc__)
    FIGURES.mkdir(exist_ok=True)
    PLOTS[sys.argv[1]](sys.argv[2], sys.argv[3])
