#!/usr/bin/env python3
# ==========================================================================
# coupling.py  bitline coupling between two abutted columns
# ==========================================================================
"""Usage: python3 harness/coupling.py NETLIST VDD

Prints coupling_ff, victim_ff, load_ff, coupling_mv and worst_ff."""

import re
import sys
from pathlib import Path

# The victim is read through its closed leg, so it carries the data line
# too: 8 fF of wire, as spice/array.sp estimates it, and about 4 fF of
# diffusion of the four legs, the sense amplifier and the write driver.
LOAD_FF = 12.0

FACING = (("xcol0_blb", "xcol1_bl"), ("xcol1_bl", "xcol0_blb"))
BITLINE = re.compile(r"xcol(\d+)_blb?", re.I)
OWNED = re.compile(r"xcol(\d+)_\w+|(?:hdr_b|tie_b|sel_b|sel)(\d+)", re.I)
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[afpnumk])?", re.I)
SCALES = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "": 1.0}


class NetlistError(Exception):
    pass


def farads(text):
    match = NUMBER.fullmatch(text)
    if not match:
        raise NetlistError(f"cannot read the value {text!r}")
    return float(match[1]) * SCALES[(match[2] or "").lower()]


def capacitors(text):
    """[(net, net, farads)] of every capacitor of a netlist."""
    found = []
    for line in text.replace("\n+", " ").splitlines():
        words = line.split()
        if not words or words[0][0] not in "Cc":
            continue
        if len(words) < 4:
            raise NetlistError(f"cannot read the capacitor '{line.strip()[:80]}'")
        value = words[3].split("=", 1)[-1]
        found.append((words[1].lower(), words[2].lower(), farads(value)))
    return found


def owner(net):
    """The column that a net belongs to, or None for a net that both share."""
    match = OWNED.fullmatch(net)
    return int(match[1] or match[2]) if match else None


def figures(found, vdd):
    totals = {}
    between = {}
    for first, second, value in found:
        if first == second:
            continue
        for net in (first, second):
            totals[net] = totals.get(net, 0.0) + value
        pair = frozenset((first, second))
        between[pair] = between.get(pair, 0.0) + value

    # facing bitlines, each in turn the victim
    worse = None
    for aggressor, victim in FACING:
        if victim not in totals or aggressor not in totals:
            raise NetlistError(f"no capacitor on {victim if victim not in totals else aggressor}")
        couple = between.get(frozenset((aggressor, victim)), 0.0)
        total = totals[victim] * 1e15 + LOAD_FF
        millivolts = 1e3 * vdd * couple * 1e15 / total
        if worse is None or millivolts > worse[0]:
            worse = (millivolts, couple * 1e15, totals[victim] * 1e15)

    # any bitline against any net of the other column
    worst = (0.0, "", "")
    for pair, value in between.items():
        first, second = sorted(pair)
        for bitline, other in ((first, second), (second, first)):
            match = BITLINE.fullmatch(bitline)
            if match and owner(other) is not None and owner(other) != int(match[1]) and value * 1e15 > worst[0]:
                worst = (value * 1e15, bitline, other)

    millivolts, couple, victim = worse
    return {"coupling_ff": couple, "victim_ff": victim, "load_ff": LOAD_FF,
            "coupling_mv": millivolts, "worst_ff": worst[0]}, worst[1:]


def check(path, vdd):
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"{path}: no such file")
    found = capacitors(path.read_text(errors="replace"))
    if not found:
        raise NetlistError(f"{path}: no capacitor")
    return figures(found, vdd)


def main(argv):
    if len(argv) != 3:
        print(__doc__, file=sys.stderr)
        return 2
    try:
        vdd = float(argv[2])
        if not vdd > 0:
            raise ValueError
    except ValueError:
        print(f"coupling: cannot read the supply {argv[2]!r}", file=sys.stderr)
        return 2
    try:
        values, nets = check(argv[1], vdd)
    except NetlistError as error:
        print(f"coupling: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    if nets[0]:
        print(f"largest coupling across the edge: {nets[0]} to {nets[1]}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
