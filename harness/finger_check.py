#!/usr/bin/env python3
# ==========================================================================
# finger_check.py  cell pull-down fingers of an extracted netlist
# ==========================================================================
"""Usage: python3 harness/finger_check.py NETLIST

Prints fingers, cells and off_bin (fingers that are not 1.0/0.18 um)."""

import re
import sys
from pathlib import Path

WIDTH = 1.0
LENGTH = 0.18
STORAGE = re.compile(r"xcell(\d+)_qb?", re.I)
SCALES = {"u": 1.0, "n": 1e-3, "": 1.0}


class NetlistError(Exception):
    pass


def size(text):
    """A width or length in um. The kit's models take bare numbers as um."""
    match = re.fullmatch(r"([-+0-9.eE]+?)(u|n)?", text.lower())
    if not match:
        raise NetlistError(f"cannot read the size {text!r}")
    try:
        value = float(match[1]) * SCALES[match[2] or ""]
    except ValueError:
        raise NetlistError(f"cannot read the size {text!r}") from None
    return value * 1e6 if value < 1e-3 else value


def pulldowns(text):
    """(cell, w, l) of every nfet_01v8 with its gate on a storage node and a
    terminal on vss."""
    found = []
    for line in text.replace("\n+", " ").splitlines():
        words = line.split()
        if len(words) < 6 or words[0][0] not in "Xx" or not words[5].lower().endswith("__nfet_01v8"):
            continue
        drain, gate, source = words[1:4]
        storage = STORAGE.fullmatch(gate)
        if not storage or "vss" not in (drain.lower(), source.lower()):
            continue
        values = dict(word.lower().split("=", 1) for word in words[6:] if "=" in word)
        if "w" not in values or "l" not in values:
            raise NetlistError(f"no w or l in '{line.strip()[:80]}'")
        found.append((int(storage[1]), size(values["w"]), size(values["l"])))
    return found


def check(path):
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"{path}: no such file")
    found = pulldowns(path.read_text(errors="replace"))
    if not found:
        raise NetlistError(f"{path}: no cell pull-down finger")
    off = [one for one in found if abs(one[1] - WIDTH) > 1e-6 or abs(one[2] - LENGTH) > 1e-6]
    return {"fingers": len(found), "cells": len({one[0] for one in found}), "off_bin": len(off)}


def main(argv):
    if len(argv) != 2:
        print(__doc__, file=sys.stderr)
        return 2
    try:
        figures = check(argv[1])
    except NetlistError as error:
        print(f"finger_check: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
