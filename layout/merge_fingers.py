#!/usr/bin/env python3
# ==========================================================================
# merge_fingers.py  parallel fingers of an extraction as nf devices
# ==========================================================================
"""Usage: python3 layout/merge_fingers.py EXTRACTED MERGED

Fingers that share model, length, width, gate, bulk and the same pair of
source and drain nets are written as one device of nf fingers. The kit's
models bin such a device by its finger width, so it draws the current of
its separate fingers and costs the simulator one device instead of nf."""

import re
import sys
from pathlib import Path

AREAS = ("ad", "as", "pd", "ps")
SWAPPED = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}


class NetlistError(Exception):
    pass


def parse_device(line):
    """(name, [d, g, s, b], model, {param: text}) of one X line."""
    words = line.split()
    params = {}
    for word in words[6:]:
        key, sep, value = word.partition("=")
        if not sep:
            raise NetlistError(f"cannot read {word!r} in: {line}")
        params[key.lower()] = value
    if len(words) < 6 or "=" in words[5]:
        raise NetlistError(f"not a four-terminal device: {line}")
    for key in ("w", "l") + AREAS:
        if key not in params:
            raise NetlistError(f"no {key} in: {line}")
        try:
            float(params[key])
        except ValueError:
            raise NetlistError(f"cannot read {key}={params[key]} in: {line}") from None
    if "nf" in params or "m" in params:
        raise NetlistError(f"already has fingers or a multiplier: {line}")
    return words[0], words[1:5], words[5], params


def merge(lines):
    """Lines of the merged netlist, and how many devices were folded in."""
    groups = {}
    order = []
    out = []
    for line in lines:
        if not line.upper().startswith("X") or "_fd_pr__" not in line:
            out.append(line)
            continue
        name, (drain, gate, source, bulk), model, params = parse_device(line)
        key = (model, params["l"], params["w"], gate, bulk, frozenset((drain, source)))
        if key not in groups:
            groups[key] = []
            order.append(key)
            out.append(key)
        groups[key].append((name, drain, source, params))

    merged = []
    folded = 0
    for item in out:
        if isinstance(item, str):
            merged.append(item)
            continue
        fingers = groups[item]
        name, drain, source, first = fingers[0]
        total = {key: 0.0 for key in AREAS}
        for _, finger_drain, _, params in fingers:
            flip = finger_drain != drain
            for key in AREAS:
                total[SWAPPED[key] if flip else key] += float(params[key])
        count = len(fingers)
        folded += count - 1
        model, length, width, gate, bulk, _ = item
        text = f"{name} {drain} {gate} {source} {bulk} {model}"
        text += "".join(f" {key}={total[key]:.6g}" for key in AREAS)
        if count == 1:
            text += f" w={width} l={length}"
        else:
            text += f" w={float(width) * count:.6g} l={length} nf={count}"
        merged.append(text)
    return merged, folded


def main(argv):
    if len(argv) != 3:
        raise SystemExit(__doc__)
    lines = Path(argv[1]).read_text().splitlines()
    if not any(line.lower().startswith(".subckt") for line in lines):
        raise NetlistError(f"{argv[1]} holds no subcircuit")
    merged, folded = merge(lines)
    header = [f"* {Path(argv[1]).name} with parallel fingers merged by layout/merge_fingers.py"]
    Path(argv[2]).write_text("\n".join(header + merged) + "\n")
    print(f"merged {folded} fingers into their neighbours")


if __name__ == "__main__":
    try:
        main(sys.argv)
    except NetlistError as error:
        raise SystemExit(f"merge_fingers: {error}")
