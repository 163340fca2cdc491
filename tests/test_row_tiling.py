# ------------------------------------------------------------------------------
# test_row_tiling.py
# Row periphery cells abut the storage cells without DRC errors
# ------------------------------------------------------------------------------

import re
from pathlib import Path

import pytest

from layout_runner import LAYOUT, SIZES, magic
TALLER_ROW = Path(__file__).parent / "cases" / "sky130_taller_row.json"

# cell, neighbour, neighbour's line, side of the neighbour
PAIRS = [
    ("ml_pre",    "cam_vbit",  "ML", "left"),
    ("ml_pre",    "cam_pbit",  "PL", "right"),
    ("perr_gate", "cam_bit",   "ML", "left"),
    ("perr_gate", "cam_bit",   "ML", "right"),
]


def tile_errors(cell, neighbour, line, side, rail, sizes=SIZES):
    result = magic(LAYOUT / "row_tile_check.tcl", timeout=600, JMS_CELL=cell, JMS_NEIGHBOUR=neighbour,
                   JMS_LINE=line, JMS_SIDE=side, JMS_RAIL=rail, JMS_SIZES=sizes)
    found = re.search(r"^row_tile_check: (\d+) errors, (\d+) at \S+$", result.stdout, re.M)
    assert result.returncode == 0 and found, result.stderr or result.stdout[-2000:]
    return int(found[1]), int(found[2])


# ------------------------------------------------------------------------------
# Tiles
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("cell, neighbour, line, side", PAIRS)
def test_cell_beside_a_storage_cell_tiles_clean(cell, neighbour, line, side):
    assert tile_errors(cell, neighbour, line, side, "VDD") == (0, 0)


# The storage cells' own substrate ties are 0.25 um apart across a shared VSS
# rail (diff/tap.3 asks 0.27 um), so that tile is judged on the new cell's
# column alone.
@pytest.mark.parametrize("cell, neighbour, line, side", PAIRS)
def test_cell_beside_a_storage_cell_tiles_clean_about_vss(cell, neighbour, line, side):
    assert tile_errors(cell, neighbour, line, side, "VSS")[1] == 0


@pytest.mark.parametrize("rail", ["VDD", "VSS"])
@pytest.mark.parametrize("cell", ["ml_pre", "perr_gate"])
def test_cell_beside_itself_tiles_clean(cell, rail):
    assert tile_errors(cell, cell, "ML", "left", rail) == (0, 0)


# ------------------------------------------------------------------------------
# Taller row
# ------------------------------------------------------------------------------

# In this set the contacts of the PL and em fingers reach within 0.17 um of
# the gate contacts beside them unless those are placed from the columns'
# contact spans (li.3).
@pytest.mark.parametrize("rail", ["VDD", "VSS"])
@pytest.mark.parametrize("cell", ["ml_pre", "perr_gate"])
def test_taller_row_tiles_clean(cell, rail):
    assert tile_errors(cell, cell, "ML", "left", rail, TALLER_ROW) == (0, 0)


# ------------------------------------------------------------------------------
# Sizes file
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("cell", ["ml_pre", "perr_gate"])
def test_garbled_sizes_stop_the_script(tmp_path, cell):
    sizes = tmp_path / "sky130.json"
    sizes.write_text("{ not json")
    result = magic(LAYOUT / f"{cell}.tcl", timeout=600, JMS_SIZES=sizes, JMS_GDS_DIR=tmp_path)
    assert result.returncode == 2
    assert result.stderr.strip() == f"{cell}: {sizes}: not valid JSON"
    assert not (tmp_path / f"{cell}.gds").exists()
