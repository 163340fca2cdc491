# ------------------------------------------------------------------------------
# test_word_layout.py
# cam_word layout: mirrored rows and refused sizes
# ------------------------------------------------------------------------------

import re

import pytest

from layout_runner import LAYOUT, SIZES, magic


# ------------------------------------------------------------------------------
# Tiles
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("rail", ["VDD", "VSS"])
def test_rows_mirrored_about_a_rail_are_clean(rail):
    result = magic(LAYOUT / "word_tile_check.tcl", JMS_RAIL=rail, JMS_SIZES=SIZES)
    found = re.findall(r"^word_tile_check: (\d+) errors$", result.stdout, re.M)
    assert result.returncode == 0 and found == ["0"], result.stdout[-2000:] + result.stderr


# ------------------------------------------------------------------------------
# Sizes file
# ------------------------------------------------------------------------------

def test_garbled_sizes_stop_the_script(tmp_path):
    sizes = tmp_path / "sky130.json"
    sizes.write_text("{ not json")
    result = magic(LAYOUT / "cam_word.tcl", JMS_SIZES=sizes, JMS_GDS_DIR=tmp_path)
    lines = result.stderr.strip().splitlines()
    assert result.returncode == 2
    assert lines == [f"cam_word: {sizes}: not valid JSON"]
    assert not (tmp_path / "cam_word.gds").exists()
