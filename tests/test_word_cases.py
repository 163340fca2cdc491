# ------------------------------------------------------------------------------
# test_word_cases.py
# Review cases run on the generated word row
# ------------------------------------------------------------------------------

import json
from pathlib import Path

import pytest

from jonmatchsizer import kits, netlist, spice, targets
from jonmatchsizer.sizing import equations, refine, word

ROOT = Path(__file__).resolve().parents[1]
CELLS = ("cam_bit", "cam_vbit", "cam_pbit", "ml_pre", "ml_sense", "perr_gate", "cam_word")


def run_bench(bench, folder, corner="tt", expect=("parity_left", "pe_share", "match_share")):
    paths = {path.stem: path for path in netlist.write("sky130", folder / "netlist")}
    text = (ROOT / "benches" / bench).read_text()
    title, body = text.split("\n", 1)
    includes = "".join(f'.include "{paths[cell]}"\n' for cell in CELLS)
    deck = f"{title}\n{spice.header('sky130', corner)}{includes}{body}"
    return spice.run(deck, folder, expect=expect)


@pytest.mark.parametrize("corner", ["ss", "ff"])
def test_cleared_word_fails_parity_when_its_valid_bit_is_upset(tmp_path, corner):
    # case C1: VRST clears the parity cell with the data and valid cells, so an
    # upset of the valid bit leaves a matching word whose parity line fails
    figures = run_bench("word_vrst.sp", tmp_path, corner)
    assert figures["parity_left"] < 0.1
    assert figures["match_share"] > 0.9
    assert figures["pe_share"] > 0.9


@pytest.mark.parametrize("corner", ["ss", "ff"])
def test_eight_matching_rows_keep_the_error_line_up(tmp_path, corner):
    # case C4: eight rows whose parity failed earlier match at once with a good
    # parity; their inner nodes are precharged, so the line keeps its charge,
    # and the keeper holds it through a 1 us low phase
    figures = run_bench("err_share.sp", tmp_path, corner, expect=("err_share", "held_share"))
    assert figures["err_share"] > 0.9
    assert figures["held_share"] > 0.9


# ------------------------------------------------------------------------------
# Word deck at the committed sizes
# ------------------------------------------------------------------------------

def committed(corner_name):
    table = json.loads((ROOT / "sizes" / "sky130.json").read_text())
    corner = equations.Corner.from_table(kits.load("sky130").CORNERS[corner_name].vdd,
                                         table["device_data"][corner_name], corner_name)
    return table, corner


def test_early_sense_enable_latches_no_false_match(tmp_path):
    # case R13: SE one trim step early at ss. Row A misses by its far-end bit
    # and its parity line fails with it; rows B and C match with a good
    # parity. Row A must not latch MATCH, so the error line keeps its charge
    # and PERR stays low. Its PE does rise, because its parity line did fail.
    table, corner = committed("ss")
    kit = kits.load("sky130")
    vdd = kit.CORNERS["ss"].vdd
    se_delay = table["clock"]["se_delay_ns"] * 1e-9 * (1.0 - word.TRIM_STEP)
    paths = netlist.write("sky130", tmp_path / "netlist")
    target = targets.sigmas(table, "sky130", "sizes/sky130.json")["ss"].target_mv * 1e-3
    text = word.deck(spice.header("sky130", "ss"), paths, vdd, table, corner, se_delay,
                     target, clean=True)
    figures = spice.run(text, tmp_path / "run",
                        expect=("matcha_max", "err_min", "perr_max", "pea_max"))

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
