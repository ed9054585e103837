#!/usr/bin/env python3
# ==========================================================================
# butterfly.py  cell margins from the curves a bench writes
# ==========================================================================

import bisect
import math
import os
import sys
from pathlib import Path


class CurveError(Exception):
    pass


# --------------------------------------------------------------------------
# Curve files
# --------------------------------------------------------------------------

def read_table(path):
    """Columns of an ngspice wrdata file written with wr_vecnames, by name."""
    path = Path(os.environ.get("SIGNOFF_DIR", ".")) / path
    if not path.is_file():
        raise CurveError(f"{path}: no such file")
    rows = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(rows) < 3:
        raise CurveError(f"{path}: fewer than two points")

    names = rows[0]
    columns = {name: [] for name in names}
    if len(columns) != len(names):
        raise CurveError(f"{path}: repeated column name")
    for number, row in enumerate(rows[1:], start=2):
        if len(row) != len(names):
            raise CurveError(f"{path}:{number}: {len(row)} values for {len(names)} columns")
        try:
            values = [float(word) for word in row]
        except ValueError:
            raise CurveError(f"{path}:{number}: not a number") from None
        if not all(math.isfinite(value) for value in values):
            raise CurveError(f"{path}:{number}: not a finite number")
        for name, value in zip(names, values):
            columns[name].append(value)
    return columns


def column(table, node):
    """The one column of a cell node such as 'q': v(xcol.xcell0.q) on the
    schematic, v(xcol.xcell0_q) on the flat extracted column."""
    found = [name for name in table if name.endswith((f".{node})", f"_{node})"))]
    if len(found) != 1:
        raise CurveError(f"expected one column of node {node}, found {found}")
    return table[found[0]]


# --------------------------------------------------------------------------
# Static noise margin
# --------------------------------------------------------------------------
# Both transfer curves are drawn in the (q, qb) plane. A line qb = q + c
# meets each curve once, because both fall monotonically, and the largest
# square of a lobe is the largest q distance between the two meeting
# points. The lobe of the state q = 0 lies at c > 0, where the curve with q
# forced passes right of the curve with qb forced. The lobe of q = 1 lies at
# c < 0, with the order reversed. The lobes are split at c = 0 and not at
# the metastable point, which a monostable cell lacks. A lobe that has
# closed gives a negative distance, the least shift that would open it.

def transfer(q, qb, rising):
    """Offsets c = qb - q of one curve, ascending, with q at each offset."""
    offsets = [high - low for low, high in zip(q, qb)]
    steps = [after - before for before, after in zip(offsets, offsets[1:])]
    if not all(step > 0 if rising else step < 0 for step in steps):
        forced = "qb" if rising else "q"
        raise CurveError(f"the curve with {forced} forced is not monotonic in qb - q")
    if not rising:
        offsets, q = offsets[::-1], q[::-1]
    return offsets, list(q)


def meeting(curve, offset):
    """q where the line qb = q + offset meets the curve."""
    offsets, q = curve
    index = min(max(bisect.bisect_left(offsets, offset), 1), len(offsets) - 1)
    share = (offset - offsets[index - 1]) / (offsets[index] - offsets[index - 1])
    return q[index - 1] + share * (q[index] - q[index - 1])


def static_noise_margin(q_forced, qb_forced):
    """(margin, lobe of q = 0, lobe of q = 1) in volts.

    Each argument is a pair of sequences (q, qb) along one sweep: the first
    with q forced and rising, the second with qb forced and rising.
    """
    top = max(q_forced[0])
    if abs(max(qb_forced[1]) - top) > 0.01 * top:
        raise CurveError("the two sweeps end at different voltages")
    if min(q_forced[0]) > 0.01 * top or min(qb_forced[1]) > 0.01 * top:
        raise CurveError("a sweep does not start from ground")

    by_q = transfer(*q_forced, rising=False)
    by_qb = transfer(*qb_forced, rising=True)
    low = max(by_q[0][0], by_qb[0][0])
    high = min(by_q[0][-1], by_qb[0][-1])
    if not low < 0 < high:
        raise CurveError("the curves do not reach both lobes")

    grid = {offset for offset in by_q[0] + by_qb[0] if low <= offset <= high}
    grid |= {low, 0.0, high}
    gaps = [(offset, meeting(by_q, offset) - meeting(by_qb, offset)) for offset in sorted(grid)]
    lobe_zero = max(gap for offset, gap in gaps if offset >= 0)
    lobe_one = max(-gap for offset, gap in gaps if offset <= 0)
    return min(lobe_zero, lobe_one), lobe_zero, lobe_one


# --------------------------------------------------------------------------
# Write trip
# --------------------------------------------------------------------------
# One transient holds q = 1, ramps bl down until the cell flips, restores
# bl, then ramps blb down until it flips back. Each trip is the bitline
# voltage where q and qb cross, and is negative for a cell that needs the
# bitline below ground.

def crossings(values):
    """Indices i where values changes sign between i - 1 and i."""
    return [index for index in range(1, len(values))
            if (values[index - 1] > 0) != (values[index] > 0)]


def write_trips(bl, blb, q, qb):
    """(margin, trip on bl, trip on blb) in volts."""
    split = [one - zero for one, zero in zip(q, qb)]
    if split[0] <= 0:
        raise CurveError("the cell does not start with q = 1")
    flips = crossings(split)
    if len(flips) != 2:
        raise CurveError(f"the cell flipped {len(flips)} times, not twice")

    trips = []
    for index, swept, held in zip(flips, (bl, blb), (blb, bl)):
        if held[index] < 0.99 * max(held):
            raise CurveError("a flip came while the other bitline was not held")
        share = split[index - 1] / (split[index - 1] - split[index])
        trips.append(swept[index - 1] + share * (swept[index] - swept[index - 1]))
    return min(trips), trips[0], trips[1]


# --------------------------------------------------------------------------
# Command line
# --------------------------------------------------------------------------

USAGE = """usage: butterfly.py snm CURVE_Q CURVE_QB
       butterfly.py write CURVE
Files are read from $SIGNOFF_DIR when it is set."""


def figures(arguments):
    """The figures for one bench run, as (name, millivolts) pairs."""
    if arguments[:1] == ["snm"] and len(arguments) == 3:
        curves = []
        for path in arguments[1:]:
            table = read_table(path)
            curves.append((column(table, "q"), column(table, "qb")))
        margin, lobe_zero, lobe_one = static_noise_margin(*curves)
        return [("margin_mv", margin), ("lobe_q0_mv", lobe_zero), ("lobe_q1_mv", lobe_one)]

    if arguments[:1] == ["write"] and len(arguments) == 2:
        table = read_table(arguments[1])
        margin, trip_bl, trip_blb = write_trips(
            column(table, "bl"), column(table, "blb"),
            column(table, "q"), column(table, "qb"))
        return [("margin_mv", margin), ("trip_bl_mv", trip_bl), ("trip_blb_mv", trip_blb)]

    raise CurveError(USAGE)


def main(arguments):
    try:
        found = figures(arguments)
    except CurveError as error:
        print(f"butterfly: {error}", file=sys.stderr)
        return 1
    for name, volts in found:
        print(f"{name} = {1000 * volts:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
