#!/usr/bin/env python3
# ==========================================================================
# macro_bench.py  access schedules and decks for whole-macro benches
# ==========================================================================
"""Types out the function, access and energy decks of the whole macro.

A schedule is a list of clock cycles. Each cycle is a read, a write or an
idle cycle (CE low). A sleep stops the clock with CE low. The memory model
follows every write, so each read knows the word that it must return and
the word that Q holds before it.
"""

import json
import pathlib

HERE = pathlib.Path(__file__).resolve().parent
ROOT = HERE.parent
BENCHES = ROOT / "benches"

ROWS = 16
SELECTS = 4
BITS = 4
WORDS = ROWS * SELECTS
MASK = (1 << BITS) - 1

PERIOD_NS = 20.0
EDGE_NS = 0.1
SAMPLE_NS = 15.0
LEAD_NS = 5.0


def row_of(word):
    return word // SELECTS


def select_of(word):
    return word % SELECTS


def column_of(word, bit):
    return BITS * bit + select_of(word)


def complement(value):
    return ~value & MASK


class Schedule:
    """Cycles of one transient run, with the memory and Q that they leave."""

    def __init__(self, initial, q_start):
        self.memory = list(initial)
        self.initial = list(initial)
        self.q = q_start
        self.q_start = q_start
        self.cycles = []
        self.time_ns = LEAD_NS

    def _add(self, kind, word=0, data=0, **extra):
        cycle = dict(kind=kind, word=word, data=data, edge_ns=self.time_ns, **extra)
        self.cycles.append(cycle)
        self.time_ns += PERIOD_NS
        return cycle

    def idle(self):
        return self._add("idle")

    def sleep(self, length_ns):
        self.cycles.append(dict(kind="sleep", edge_ns=self.time_ns, length_ns=length_ns))
        self.time_ns += length_ns

    def write(self, word, data):
        self.memory[word] = data
        return self._add("write", word, data)

    def read(self, word, spacer=True):
        """Read a word. A read is checked when Q holds its complement; with
        spacer, a read of another row's word puts the complement on Q first."""
        expected = self.memory[word]
        if self.q != complement(expected) and spacer:
            self.spacer(complement(expected), avoid=row_of(word))
        checked = self.q == complement(expected)
        cycle = self._add("read", word, expected, checked=checked, q_before=self.q)
        self.q = expected
        return cycle

    def burst(self, word, accesses):
        """Writes and reads of one word back to back, each write the
        complement of Q, then a read of every other word of its row."""
        value = complement(self.q)
        for _ in range(accesses // 2):
            self.write(word, value)
            self.read(word)
            value = complement(value)
        for other in range(row_of(word) * SELECTS, (row_of(word) + 1) * SELECTS):
            if other != word:
                self.read(other)

    def spacer(self, value, avoid):
        for word in range(WORDS):
            if row_of(word) != avoid and self.memory[word] == value:
                self._add("read", word, value, checked=self.q == complement(value),
                          q_before=self.q)
                self.q = value
                return
        raise ValueError(f"no word holds {value:#x} outside row {avoid}")

    @property
    def stop_ns(self):
        return self.time_ns + 2.0


# --------------------------------------------------------------------------
# Stimulus
# --------------------------------------------------------------------------

def _pwl(points):
    text = " ".join(f"{t:.3f}n {v}" for t, v in points)
    return f"pwl({text})"


def _level(bit):
    return "{vdd}" if bit else "0"


def stimulus_points(schedule):
    """(name, [(time_ns, bit), ...]) for clk, ce, we, a0..a5 and d0..d3."""
    names = ["ce", "we"] + [f"a{i}" for i in range(6)] + [f"d{b}" for b in range(BITS)]
    values = {name: [(0.0, 0)] for name in names}
    clock = [(0.0, 0)]

    def set_input(name, bit, at_ns):
        last = values[name][-1][1]
        if bit != last:
            values[name].append((at_ns, last))
            values[name].append((at_ns + EDGE_NS, bit))

    for cycle in schedule.cycles:
        edge = cycle["edge_ns"]
        setup = edge - PERIOD_NS / 2
        if cycle["kind"] == "sleep":
            set_input("ce", 0, setup)
            continue
        access = cycle["kind"] in ("read", "write")
        set_input("ce", int(access), setup)
        set_input("we", int(cycle["kind"] == "write"), setup)
        for i in range(6):
            set_input(f"a{i}", (cycle["word"] >> i) & 1, setup)
        if cycle["kind"] == "write":
            for b in range(BITS):
                set_input(f"d{b}", (cycle["data"] >> b) & 1, setup)
        clock += [(edge, 0), (edge + EDGE_NS, 1),
                  (edge + PERIOD_NS / 2, 1), (edge + PERIOD_NS / 2 + EDGE_NS, 0)]

    return [("clk", clock)] + [(name, values[name]) for name in names]


def stimulus(schedule, levels=None):
    """PWL sources, each through a kit buffer. levels maps a source to its
    own (time_ns, level text) points in place of the schedule's bits."""
    lines = ["* stimulus, each through a kit buffer"]
    for name, points in stimulus_points(schedule):
        shown = levels[name] if levels else [(t, _level(v)) for t, v in points]
        lines.append(f"v{name} {name}_s 0 {_pwl(shown)}")
        lines.append(f"xb{name} {name}_s 0 0 vdd_bench vdd_bench {name} sky130_fd_sc_hd__buf_2")
    return lines


# --------------------------------------------------------------------------
# Deck
# --------------------------------------------------------------------------

def cell_node(row, column, side):
    # The column is simulated from its extraction, a flat netlist in which
    # the schematic's xcell0.q is the net xcell0_q.
    return f"x1.xarr.xcol{column}.xcell{row}_{side}"


def rail_node(column):
    return f"x1.xarr.xcol{column}.vcell"


def cell_conditions(initial):
    """Low node of every cell at 0 V."""
    lines = ["* settled state: each cell's low node only"]
    for word, value in enumerate(initial):
        for b in range(BITS):
            low = "qb" if (value >> b) & 1 else "q"
            node = cell_node(row_of(word), column_of(word, b), low)
            lines.append(f".ic v({node})=0")
    return lines


def initial_conditions(schedule):
    """Cells at their initial words, and Q's latch at its starting word."""
    lines = cell_conditions(schedule.initial)
    lines.append("")
    lines.append("* output latches start at the word before the first read")
    for b in range(BITS):
        bit = (schedule.q_start >> b) & 1
        lines.append(f".ic v(x1.xout{b}.qi)={{{'vdd' if bit else '0'}}} "
                     f"v(x1.xout{b}.qbi)={{{'0' if bit else 'vdd'}}}")
    return lines


def header(title):
    rule = "* " + "=" * 74
    return [
        rule,
        f"* {title}",
        rule,
        "* Typed out by harness/macro_bench.py.",
        "",
        ".include spice/column.sp",
        ".include spice/array.sp",
        ".include spice/ctrl.sp",
        ".include spice/wl_sense.sp",
        ".include spice/nunas_macro.sp",
        "",
        "* supplies",
        "* The macro has its own source, so its energy excludes the bench's",
        "* input buffers and output load.",
        "vdd       vdd       0 {vdd}",
        "vdd_bench vdd_bench 0 {vdd}",
        "",
        "x1 clk ce we a0 a1 a2 a3 a4 a5 d0 d1 d2 d3 q0 q1 q2 q3 vdd 0 nunas_macro",
        "",
        "* timestep control",
        "* At the default truncation tolerance a read in the function bench at sf",
        "* resolved the wrong way, and the wordline timing was 0.25 ns off. The",
        "* sense latch's nodes hold less charge than chgtol, so only trtol keeps",
        "* their steps short. In the sense testbench at tt, ss and sf, trtol=3 put",
        "* sense enable within 13 ps of a run with 5 ps steps. The default was",
        "* 47 ps off at sf.",
        ".option trtol=3",
        "",
        "* output load",
    ] + [
        f"cq{b} q{b} 0 10f\nxl{b} q{b} 0 0 vdd_bench vdd_bench ql{b} sky130_fd_sc_hd__inv_4"
        for b in range(BITS)
    ] + [""]


def bitline_node(column, side):
    return f"x1.xarr.xcol{column}.{side}"


def saved_waves():
    """Vectors that the checking script reads, in file order."""
    return ([f"v(q{b})" for b in range(BITS)] + ["v(vdd)", "i(vdd)", "v(clk)"]
            + [f"v(x1.wl{r})" for r in range(ROWS)]
            + [f"v({rail_node(c)})" for c in range(SELECTS * BITS)]
            + [f"v({bitline_node(c, s)})" for c in range(SELECTS * BITS) for s in ("bl", "blb")]
            + ["v(x1.sae)"] + [f"v(x1.{line}{b})" for b in range(BITS) for line in ("dl", "dlb")]
            + [f"v(x1.{line}{k})" for k in range(SELECTS) for line in ("hdr_b", "tie_b")])


def settled_check():
    """Control lines that stop the run unless its first point is settled."""
    lines = ["let bad = abs(v(vdd)[0] - @vdd[dc]) gt 1e-3"]
    for column in range(SELECTS * BITS):
        rail = f"v({rail_node(column)})[0]"
        lines.append(f"let bad = bad + ({rail} lt 0.5) + ({rail} gt v(vdd)[0] + 0.05)")
    return lines + ["if bad gt 0", "  echo \"operating point not settled\"", "  quit 1", "end"]


def control_block(schedule, resolved_ns):
    """Transient, settled-state checks, cell states and the wave file."""
    cells = [(row, column) for column in range(SELECTS * BITS) for row in range(ROWS)]
    saved = saved_waves() + [f"v({cell_node(r, c, s)})" for r, c in cells for s in ("q", "qb")]
    lines = [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
             "save " + " ".join(saved),
             f"tran 1n {schedule.stop_ns:.1f}n 0 5n", ""]

    lines += ["* operating point: supply and rails"] + settled_check() + [""]

    lines += [f"* cell states just before the first access",
              f"let before = time lt {resolved_ns}e-9",
              "let k = mean(before) * length(before)",
              "let rmin = 1",
              "let unresolved = 0"]
    for row, column in cells:
        q, qb = cell_node(row, column, "q"), cell_node(row, column, "qb")
        lines += [f"let r = abs(v({q})[k] - v({qb})[k]) / v({rail_node(column)})[k]",
                  "let unresolved = unresolved + (r lt 0.5)",
                  "if r lt rmin", "  let rmin = r", "end"]
    lines += ["print rmin unresolved > cells.txt", "",
              "* waves for the checking script",
              "wrdata waves.txt " + " ".join(saved_waves()),
              ".endc", ".end"]
    return lines


def record_fields(**extra):
    return dict(generated_by="harness/macro_bench.py", period_ns=PERIOD_NS,
                sample_ns=SAMPLE_NS, bits=BITS, columns=SELECTS * BITS,
                waves=saved_waves(), **extra)


def schedule_record(schedule, **extra):
    cycles = []
    for cycle in schedule.cycles:
        record = dict(cycle)
        if cycle["kind"] in ("read", "write"):
            record["row"] = row_of(cycle["word"])
            record["columns"] = [column_of(cycle["word"], b) for b in range(BITS)]
        cycles.append(record)
    return record_fields(cycles=cycles, **extra)


def function_schedule():
    """Pattern of the write-then-read bench, starting from the settled state."""
    select = [(r + r // SELECTS) % SELECTS for r in range(ROWS)]
    coverage = [r * SELECTS + select[r] for r in range(ROWS)]

    # Initial words alternate X, ~X along each row, with X chosen so that
    # every coverage word starts at the complement of what is written to it.
    written = [0x5 if r % 2 == 0 else 0xA for r in range(ROWS)]
    initial = []
    for r in range(ROWS):
        start = complement(written[r])
        base = start if select[r] % 2 == 0 else complement(start)
        initial += [base if s % 2 == 0 else complement(base) for s in range(SELECTS)]

    schedule = Schedule(initial, q_start=complement(initial[0]))
    schedule.sleep(1000.0)

    # retention column first, then its row's half-selected words
    for word in range(SELECTS):
        schedule.read(word)

    # every row and select, both values of every bit
    for r in range(ROWS):
        schedule.write(coverage[r], written[r])
    for r in list(range(1, ROWS)) + [0]:
        schedule.read(coverage[r])

    # 50 back-to-back accesses to word 37, then the rest of its row
    schedule.burst(37, 50)

    # written column held 1 us in sleep
    held = 22
    schedule.write(held, complement(schedule.memory[held]))
    schedule.read(held)
    schedule.spacer(complement(schedule.memory[held]), avoid=row_of(held))
    schedule.sleep(1000.0)
    schedule.read(held)
    return schedule


def cases_schedule():
    """Access spacings that the tie must hold, from the settled state."""
    written = [0x5 if r % 2 == 0 else 0xA for r in range(ROWS)]
    initial = []
    for r in range(ROWS):
        initial += [written[r] if s % 2 == 0 else complement(written[r]) for s in range(SELECTS)]
    schedule = Schedule(initial, q_start=complement(initial[0]))

    # first read after a 1 us sleep, then the rest of its row
    schedule.sleep(1000.0)
    for word in range(SELECTS):
        schedule.read(word)

    # 50 back-to-back accesses to word 37, then the rest of its row
    schedule.burst(37, 50)

    # an access every other cycle for 40 cycles, to word 21
    spaced = 21
    value = complement(schedule.q)
    for _ in range(10):
        schedule.write(spaced, value)
        schedule.idle()
        schedule.read(spaced)
        schedule.idle()
        value = complement(value)

    # accesses 64 cycles apart, to word 42
    apart = 42
    schedule.read(apart)
    for _ in range(63):
        schedule.idle()
    schedule.write(apart, complement(schedule.q))
    for _ in range(63):
        schedule.idle()
    schedule.read(apart, spacer=False)

    # a write after a long run of reads to row 12, then its read
    run = [48, 49]
    for k in range(16):
        schedule.read(run[k % 2], spacer=False)
    schedule.write(50, complement(schedule.q))
    schedule.read(50, spacer=False)
    schedule.read(51)

    # 50 writes of alternating words at select 1, then a read of each
    pair = (25, 29)
    value = 0x5
    for k in range(50):
        schedule.write(pair[k % 2], value if k % 4 < 2 else complement(value))
    for word in pair:
        schedule.read(word)
    return schedule


def pattern_deck(bench, title, schedule):
    """A pattern from the settled state whose first read is the retention column."""
    first = next(c for c in schedule.cycles if c["kind"] == "read")
    lines = header(f"{bench}.sp  {title}")
    lines += stimulus(schedule) + [""] + initial_conditions(schedule) + [""]
    lines += control_block(schedule, first["edge_ns"])
    record = schedule_record(schedule, bench=bench,
                             retention_columns=[column_of(0, b) for b in range(BITS)])
    return lines, record


def cases_deck():
    return pattern_deck("cases", "access spacings of the whole macro", cases_schedule())


def function_deck():
    return pattern_deck("function", "write-then-read pattern of the whole macro",
                        function_schedule())


def access_deck():
    """First read after a sleep: bits 0 and 2 read 1, bits 1 and 3 read 0."""
    initial = [0x5 if (w + row_of(w)) % 2 == 0 else 0xA for w in range(WORDS)]
    word = 0
    schedule = Schedule(initial, q_start=complement(initial[word]))
    schedule.sleep(LEAD_NS)
    schedule.read(word)
    lines = header("access.sp  clock to Q of the first read after a sleep")
    lines += stimulus(schedule) + [""] + initial_conditions(schedule) + [""]
    lines += control_block(schedule, schedule.cycles[1]["edge_ns"])
    return lines, schedule_record(schedule, bench="access")


ENERGY_CASES = ("w0", "w1", "r0", "r1")


def energy_schedules():
    """Each case is one access from the settled state, then the same in a burst."""
    initial = [0xF if w % 2 == 0 else 0x0 for w in range(WORDS)]
    schedules = {}
    for case in ENERGY_CASES:
        first, second = (0, 2) if case in ("w0", "r1") else (1, 3)
        schedule = Schedule(initial, q_start=initial[first])
        schedule.sleep(LEAD_NS)
        for word in (first, second):
            if case[0] == "w":
                schedule.write(word, 0x0 if case == "w0" else 0xF)
            else:
                schedule.read(word, spacer=False)
        schedules[case] = schedule
    return schedules


def energy_deck():
    """Four runs from the settled state, chosen by the parameter 'case'."""
    schedules = energy_schedules()
    base = schedules[ENERGY_CASES[0]]
    lines = header("energy.sp  energy of W0, W1, R0 and R1 after a sleep")

    # every case has the same cycle times, so each source only needs its
    # levels as parameters
    per_case = {case: dict(stimulus_points(schedules[case])) for case in ENERGY_CASES}
    params = {}
    levels = {}
    for name, _ in stimulus_points(base):
        points = {case: per_case[case][name] for case in ENERGY_CASES}
        times = sorted({t for case in ENERGY_CASES for t, _ in points[case]})
        levels[name] = []
        for k, t in enumerate(times):
            key = f"{name}_{k}"
            params[key] = {case: _level_at(points[case], t) for case in ENERGY_CASES}
            levels[name].append((t, f"{{vdd*{key}}}"))
    lines += [".param " + " ".join(f"{k}={v[ENERGY_CASES[0]]}" for k, v in params.items())]
    lines += stimulus(base, levels) + [""]

    lines += cell_conditions(base.initial)
    lines.append(".param " + " ".join(
        f"q{b}_start={(schedules[ENERGY_CASES[0]].q_start >> b) & 1}" for b in range(BITS)))
    for b in range(BITS):
        lines.append(f".ic v(x1.xout{b}.qi)={{vdd*q{b}_start}} v(x1.xout{b}.qbi)={{vdd*(1-q{b}_start)}}")
    lines.append("")

    stop = base.stop_ns
    control = [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames"]
    for case in ENERGY_CASES:
        schedule = schedules[case]
        control.append(f"* case {case}")
        for key, values in params.items():
            control.append(f"alterparam {key}={values[case]}")
        for b in range(BITS):
            control.append(f"alterparam q{b}_start={(schedule.q_start >> b) & 1}")
        control += ["reset",
                    "save " + " ".join(saved_waves()),
                    f"tran 1n {stop:.1f}n 0 5n"]
        control += settled_check() + [
                    f"wrdata waves_{case}.txt " + " ".join(saved_waves()),
                    "destroy all", ""]
    control += [".endc", ".end"]
    # A half-selected rail that ends an access more than the tolerance below
    # its start is charged C x dV x VDD. The capacitance is the charge that
    # vdd gives one extracted column whose rail is restored from 1.33 V at
    # tt with its precharge on, as the diode must refill it in idle
    # (106.5 fC over 0.468 V). It counts the high storage nodes, both
    # bitlines and the wells.
    record = record_fields(bench="energy", rail_capacitance_f=228e-15, rail_tolerance_v=0.005,
                           cases={case: schedule_record(schedules[case])["cycles"]
                                  for case in ENERGY_CASES})
    return lines + control, record


def _level_at(points, at):
    level = points[0][1]
    for t, v in points:
        if t <= at + 1e-9:
            level = v
    return level


def write_deck(name, lines, record):
    (BENCHES / f"{name}.sp").write_text("\n".join(lines) + "\n")
    (BENCHES / f"{name}.json").write_text(json.dumps(record, indent=1) + "\n")


def main():
    write_deck("function", *function_deck())
    write_deck("access", *access_deck())
    write_deck("energy", *energy_deck())
    write_deck("cases", *cases_deck())


if __name__ == "__main__":
    main()
