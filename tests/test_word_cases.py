# ------------------------------------------------------------------------------
# test_word_cases.py
# Review cases run on the generated word row
# ------------------------------------------------------------------------------

import pytest

from jonmatchsizer import kits
from jonmatchsizer.sizing import refine, word


@pytest.mark.parametrize("corner", ["ss", "ff"])
def test_cleared_word_fails_parity_when_its_valid_bit_is_upset(case_runs, corner):
    # case C1: VRST clears the parity cell with the data and valid cells, so an
    # upset of the valid bit leaves a matching word whose parity line fails
    figures = case_runs[f"vrst_{corner}"].result()
    assert figures["parity_left"] < 0.1
    assert figures["match_share"] > 0.9
    assert figures["pe_share"] > 0.9


@pytest.mark.parametrize("corner", ["ss", "ff"])
def test_eight_matching_rows_keep_the_error_line_up(case_runs, corner):
    # case C4: eight rows whose parity failed earlier match at once with a good
    # parity; their inner nodes are precharged, so the line keeps its charge,
    # and the keeper holds it through a 1 us low phase
    figures = case_runs[f"share_{corner}"].result()
    assert figures["err_share"] > 0.9
    assert figures["held_share"] > 0.9


# ------------------------------------------------------------------------------
# Word deck at the committed sizes
# ------------------------------------------------------------------------------

def test_early_sense_enable_latches_no_false_match(case_runs):
    # case R13: SE one trim step early at ss. Row A misses by its far-end bit
    # and its parity line fails with it; rows B and C match with a good
    # parity. Row A must not latch MATCH, so the error line keeps its charge
    # and PERR stays low. Its PE does rise, because its parity line did fail.
    vdd, figures = case_runs["early"].result()

    assert figures["matcha_max"] < 0.1 * vdd
    assert figures["err_min"] > 0.9 * vdd
    assert figures["perr_max"] < 0.1 * vdd
    assert figures["pea_max"] > 0.9 * vdd


@pytest.mark.parametrize("point", ["ss", "ss_cold"])
def test_cycle_and_parity_delay_at_both_ss_temperatures(word_points, point):
    # cases R14, R15 and R20: both search-line edges through one delay, the
    # error line with its wire, and the drawn row, at the committed high share
    result = word_points[point]
    table = word_points["table"]
    assert word.cycle(result, table["clock"]["high_share"]) <= refine.CYCLE_LIMIT
    assert result.figures["parity_ps"] * 1e-12 <= refine.PARITY_LIMIT


@pytest.mark.parametrize("point", ["ss", "ss_cold"])
def test_match_straight_after_a_miss(word_points, point):
    # case R19: row A misses by one bit with its parity line failing too, and
    # the next search, one high phase later, is row A's own word. Both its
    # senses must have reset, so MATCH rises, MATCH_H holds the match by the
    # time the encoder starts, and PE stays low.
    figures = word_points[point].figures
    vdd = kits.load("sky130").CORNERS["ss"].vdd
    assert figures["match2_v"] > 0.9 * vdd
    assert figures["held2_v"] > 0.9 * vdd
    assert figures["pe2_v"] < 0.1 * vdd
    high = word_points["table"]["clock"]["high_share"] * refine.CYCLE_LIMIT
    assert max(figures["reset_ml_ps"], figures["reset_pl_ps"]) * 1e-12 < high
