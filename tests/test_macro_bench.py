# ==========================================================================
# test_macro_bench.py  the function pattern covers what it must
# ==========================================================================

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "harness"))

import macro_bench as mb  # noqa: E402


@pytest.fixture(scope="module")
def schedule():
    return mb.function_schedule()


def accesses(schedule):
    return [c for c in schedule.cycles if c["kind"] in ("read", "write")]


def test_first_access_reads_the_retention_column_after_a_sleep(schedule):
    assert schedule.cycles[0]["kind"] == "sleep" and schedule.cycles[0]["length_ns"] >= 1000
    first = accesses(schedule)[0]
    assert first["kind"] == "read" and first["word"] == 0 and first["checked"]
    assert schedule.q_start == mb.complement(first["data"])


def test_checked_reads_follow_the_complement(schedule):
    q = schedule.q_start
    for cycle in accesses(schedule):
        if cycle["kind"] == "read":
            if cycle["checked"]:
                assert q == mb.complement(cycle["data"])
            q = cycle["data"]


def test_every_row_select_and_bit_value_is_written_and_read(schedule):
    written = {(mb.row_of(c["word"]), mb.select_of(c["word"]), b, (c["data"] >> b) & 1)
               for c in accesses(schedule) if c["kind"] == "write" for b in range(mb.BITS)}
    read = [c for c in accesses(schedule) if c["kind"] == "read" and c["checked"]]
    assert {r for r, *_ in written} == set(range(mb.ROWS))
    assert {s for _, s, *_ in written} == set(range(mb.SELECTS))
    assert {(b, v) for *_, b, v in written} == {(b, v) for b in range(mb.BITS) for v in (0, 1)}
    assert {mb.row_of(c["word"]) for c in read} == set(range(mb.ROWS))


def longest_run_in_one_row(schedule):
    rows = [mb.row_of(c["word"]) for c in accesses(schedule)]
    longest = run = 1
    for previous, row in zip(rows, rows[1:]):
        run = run + 1 if row == previous else 1
        longest = max(longest, run)
    return longest


def test_fifty_back_to_back_accesses_to_one_row(schedule):
    assert longest_run_in_one_row(schedule) >= 50


def test_half_selected_words_are_read_before_any_write():
    """After the first access and after the burst, the row's other words."""
    schedule = mb.function_schedule()
    cycles = accesses(schedule)
    first_row = [c["word"] for c in cycles[:4]]
    assert first_row == [0, 1, 2, 3]
    burst_end = max(i for i, c in enumerate(cycles) if c["word"] == 37)
    after = [c for c in cycles[burst_end + 1:] if c["kind"] == "read" and mb.row_of(c["word"]) == 9]
    assert {c["word"] for c in after} == {36, 38, 39}
    assert all(c["checked"] for c in after)
    writes = [c for c in cycles[burst_end + 1:] if c["kind"] == "write"]
    assert all(mb.row_of(c["word"]) != 9 for c in writes)


def test_written_column_is_read_after_a_sleep(schedule):
    kinds = [c["kind"] for c in schedule.cycles]
    last_sleep = len(kinds) - 1 - kinds[::-1].index("sleep")
    assert schedule.cycles[last_sleep]["length_ns"] >= 1000
    final = schedule.cycles[last_sleep + 1]
    assert final["kind"] == "read" and final["checked"]
    assert any(c["kind"] == "write" and c["word"] == final["word"]
               for c in schedule.cycles[:last_sleep])


def test_spacer_without_a_complement_word_fails():
    schedule = mb.Schedule([0x5] * mb.WORDS, q_start=0xA)
    schedule.read(0)
    with pytest.raises(ValueError):
        schedule.read(1)


# --------------------------------------------------------------------------
# Access spacings
# --------------------------------------------------------------------------

@pytest.fixture(scope="module")
def cases():
    return mb.cases_schedule()


def gaps_before(schedule, word):
    """Idle cycles before each access to word, after its first."""
    gaps, idle, seen = [], 0, False
    for cycle in schedule.cycles:
        if cycle["kind"] == "idle":
            idle += 1
        elif cycle["kind"] in ("read", "write"):
            if cycle["word"] == word:
                if seen:
                    gaps.append(idle)
                seen = True
            idle = 0
    return gaps


def test_cases_start_with_a_read_after_a_sleep(cases):
    assert cases.cycles[0]["kind"] == "sleep" and cases.cycles[0]["length_ns"] >= 1000
    first = cases.cycles[1]
    assert first["kind"] == "read" and first["word"] == 0 and first["checked"]


def test_cases_hold_a_burst_of_fifty(cases):
    assert longest_run_in_one_row(cases) >= 50


def test_cases_access_every_other_cycle_for_forty_cycles(cases):
    gaps = gaps_before(cases, 21)
    assert len(gaps) >= 19 and all(gap == 1 for gap in gaps)


def test_cases_access_sixty_four_cycles_apart(cases):
    assert gaps_before(cases, 42) == [63, 63]


def test_cases_write_after_a_run_of_reads_to_one_row(cases):
    cycles = accesses(cases)
    index = next(i for i, c in enumerate(cycles) if c["kind"] == "write" and c["word"] == 50)
    before = cycles[index - 16:index]
    assert all(c["kind"] == "read" and mb.row_of(c["word"]) == 12 for c in before)
    assert cycles[index + 1]["kind"] == "read" and cycles[index + 1]["word"] == 50
    assert cycles[index + 1]["checked"]
