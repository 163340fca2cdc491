# ------------------------------------------------------------------------------
# test_word_cases.py
# Review cases run on the generated word row
# ------------------------------------------------------------------------------

from pathlib import Path

import pytest

from jonmatchsizer import netlist, spice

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
