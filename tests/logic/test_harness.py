import pytest

from model import harness
from model.harness import (BAND, RECENTRE_STEP, SEARCH_WINDOW_CYCLES, TOP_WORD, TRACK_WINDOW_CYCLES, WAKE_STEP,
                           decisions, replay_search, replay_short_search)

SUB = (True, False)
ADD = (False, False)
BYPASS = (False, True)


def words(rows):
    return [row["word"] for row in rows]


def test_search_below_range_fails_at_second_push():
    rows = replay_search([SUB] * 6)
    assert words(rows) == [0x400, 0x000, 0x000, 0x000]
    assert rows[-1]["end"] == "fail"


def test_search_above_range_fails_at_second_push():
    rows = replay_search([ADD] * 6)
    assert words(rows) == [0xC00, TOP_WORD, TOP_WORD, TOP_WORD]
    assert rows[-1]["end"] == "fail"


def test_first_step_follows_sub():
    assert replay_search([SUB])[0]["word"] == 0x400
    assert replay_search([ADD])[0]["word"] == 0xC00


def test_step_halves_at_reversals_only():
    rows = replay_search([SUB, ADD, ADD, SUB, SUB])
    assert [row["step"] for row in rows] == [0x400, 0x200, 0x200, 0x100, 0x100]
    assert words(rows) == [0x400, 0x600, 0x800, 0x700, 0x600]
    assert [row["reversal"] for row in rows] == [False, True, False, True, False]


def test_settles_at_fourth_bypass():
    rows = replay_search([SUB, BYPASS, ADD, BYPASS, BYPASS, SUB, BYPASS, ADD])
    assert len(rows) == 7 and rows[-1]["end"] == "settle"
    assert all(row["end"] is None for row in rows[:-1])


def test_settles_at_seventh_reversal_at_least_step():
    # ten reversals bring the step to one, seven more at that step end the search
    rows = replay_search([SUB, ADD] * 20)
    assert len(rows) == 18
    assert rows[-1]["end"] == "settle" and rows[-1]["reversals"] == 7
    assert sum(row["reversal"] for row in rows) == 17


def test_decisions_at_least_step_without_reversal_do_not_count():
    levels = [SUB, ADD] * 6 + [ADD] * 3 + [SUB, ADD] * 10
    rows = replay_search(levels)
    assert len(rows) == len(levels[:12]) + 3 + 6
    assert rows[-1]["end"] == "settle" and rows[-1]["reversals"] == 7


def test_fails_at_window_limit():
    rows = replay_search([SUB] + ([ADD] * 3 + [SUB] * 3) * 10)
    assert len(rows) == 40 and rows[-1]["end"] == "fail"
    assert 0 < rows[-1]["word"] < TOP_WORD


def test_short_search_moves_eight_bands_and_halves():
    rows = replay_short_search([SUB, ADD, ADD, SUB], 0x508, WAKE_STEP)
    assert words(rows) == [0x488, 0x4C8, 0x4E8, 0x4D8]
    assert [row["end"] for row in rows] == [None, None, None, "settle"]


def test_recentre_takes_five_decisions():
    rows = replay_short_search([ADD] * 8, 0x400, RECENTRE_STEP)
    assert words(rows) == [0x500, 0x580, 0x5C0, 0x5E0, 0x5F0]
    assert rows[-1]["end"] == "settle"


def test_short_search_past_the_top_fails():
    rows = replay_short_search([ADD] * 4, 0xFB8, WAKE_STEP)
    assert words(rows) == [TOP_WORD] * 3
    assert rows[-1]["end"] == "fail"


def test_short_search_past_the_bottom_fails():
    rows = replay_short_search([SUB] * 4, 0x038, WAKE_STEP)
    assert words(rows) == [0, 0, 0]
    assert rows[-1]["end"] == "fail"


def test_bypass_breaks_pushes_and_fail_wins_at_last_decision():
    rows = replay_short_search([ADD, BYPASS, ADD, ADD], TOP_WORD, WAKE_STEP)
    assert [row["end"] for row in rows] == [None, None, None, "fail"]
    rows = replay_short_search([ADD, BYPASS, BYPASS, ADD], TOP_WORD, WAKE_STEP)
    assert rows[-1]["end"] == "settle"


@pytest.mark.parametrize("word, step", [(0x1000, WAKE_STEP), (-1, WAKE_STEP), (0x800, 0x30), (0x800, 0)])
def test_bad_start_is_refused(word, step):
    with pytest.raises(ValueError):
        replay_short_search([SUB], word, step)
    with pytest.raises(ValueError):
        replay_search([SUB], word, step)


def test_short_search_refuses_a_step_below_one_band():
    with pytest.raises(ValueError):
        replay_short_search([SUB], 0x800, BAND >> 1)


def window_trace(levels, length, cut=None):
    """Rows of windows, the level of each decision placed where the logic reads it.

    The second window ends after cut low rows when cut is given.
    """
    trace = [{"cmp_clr": 1, "sub": 0, "bypass": 1}]
    for index, (sub, bypass) in enumerate(levels):
        low = cut if index == 1 and cut is not None else length - 1
        trace += [{"cmp_clr": 0, "sub": int(not sub), "bypass": int(not bypass)} for _ in range(low)]
        trace[-harness.DECISION_DELAY] = {"cmp_clr": 0, "sub": int(sub), "bypass": int(bypass)}
        trace.append({"cmp_clr": 1, "sub": 0, "bypass": 1})
    return trace


def test_decisions_read_the_level_three_rows_back():
    trace = window_trace([SUB, ADD, BYPASS], SEARCH_WINDOW_CYCLES)
    found = decisions(trace, 0, len(trace), SEARCH_WINDOW_CYCLES)
    assert [row for row, _, _ in found] == [11, 22, 33]
    assert [(sub, bypass) for _, sub, bypass in found] == [SUB, ADD, BYPASS]
    assert decisions(trace, 0, len(trace), TRACK_WINDOW_CYCLES) == []


def test_a_cut_window_gives_no_decision():
    trace = window_trace([SUB, ADD, BYPASS], TRACK_WINDOW_CYCLES, cut=4)
    found = decisions(trace, 0, len(trace), TRACK_WINDOW_CYCLES)
    assert [(sub, bypass) for _, sub, bypass in found] == [SUB, BYPASS]


def test_decisions_refuse_a_window_shorter_than_the_delay():
    with pytest.raises(ValueError):
        decisions([], 0, 0, harness.DECISION_DELAY)


def test_decisions_refuse_a_garbled_row():
    trace = window_trace([SUB], SEARCH_WINDOW_CYCLES)
    del trace[8]["sub"]
    with pytest.raises(KeyError):
        decisions(trace, 0, len(trace), SEARCH_WINDOW_CYCLES)
