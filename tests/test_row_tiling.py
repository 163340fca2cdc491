# ------------------------------------------------------------------------------
# test_row_tiling.py
# Row periphery cells abut the storage cells without DRC errors
# ------------------------------------------------------------------------------

import json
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
# Error stack widths
# ------------------------------------------------------------------------------

# match and parity at the refinement's least and greatest widths
STACK_BOUNDS = [(0.84, 0.84), (4.65, 4.65)]
REFUSED = re.compile(r"^perr_gate: \S+: perr_gate\.(\w+)\.w of ([\d.]+) um is more than the "
                     r"([\d.]+) um that the row leaves for the stack in two fingers$")


def stack_sizes(folder, match, parity):
    data = json.loads(SIZES.read_text())
    data["perr_gate"]["match"]["w"] = match
    data["perr_gate"]["parity"]["w"] = parity
    path = folder / f"sky130_{match}_{parity}.json"
    path.write_text(json.dumps(data))
    return path


def draw_stack(folder, match, parity):
    sizes = stack_sizes(folder, match, parity)
    gds = folder / "perr_gate.gds"
    gds.unlink(missing_ok=True)
    result = magic(LAYOUT / "perr_gate.tcl", timeout=600, JMS_SIZES=sizes, JMS_GDS_DIR=folder)
    return result, gds.exists()


@pytest.mark.parametrize("rail", ["VDD", "VSS"])
@pytest.mark.parametrize("match, parity", STACK_BOUNDS)
def test_stack_at_its_bounds_tiles_clean(tmp_path, match, parity, rail):
    sizes = stack_sizes(tmp_path, match, parity)
    assert tile_errors("perr_gate", "perr_gate", "ML", "left", rail, sizes) == (0, 0)
    for side in ("left", "right"):
        assert tile_errors("perr_gate", "cam_bit", "ML", side, rail, sizes)[1] == 0


@pytest.mark.parametrize("key", ["match", "parity"])
def test_stack_just_past_the_row_is_refused(tmp_path, key):
    # the script names the greatest width that the row leaves
    widths = {"match": 2.0, "parity": 2.0, key: 6.0}
    result, written = draw_stack(tmp_path, widths["match"], widths["parity"])
    lines = result.stderr.strip().splitlines()
    assert result.returncode == 2 and not written and len(lines) == 1, result.stderr
    found = REFUSED.match(lines[0])
    assert found and found[1] == key, lines[0]
    most = float(found[3])
    assert most >= STACK_BOUNDS[-1][0]

    # the greatest width that the script takes must draw clean
    widths[key] = most
    result, written = draw_stack(tmp_path, widths["match"], widths["parity"])
    assert result.returncode == 0 and written, result.stderr
    sizes = stack_sizes(tmp_path, widths["match"], widths["parity"])
    assert tile_errors("perr_gate", "perr_gate", "ML", "left", "VDD", sizes) == (0, 0)

    widths[key] = round(most + 0.01, 2)
    result, written = draw_stack(tmp_path, widths["match"], widths["parity"])
    lines = result.stderr.strip().splitlines()
    assert result.returncode == 2 and not written and len(lines) == 1, result.stderr
    found = REFUSED.match(lines[0])
    assert found and found[1] == key and float(found[3]) == most, lines[0]


@pytest.mark.parametrize("key", ["match", "parity"])
def test_stack_under_two_least_fingers_is_refused(tmp_path, key):
    widths = {"match": 2.0, "parity": 2.0, key: 0.83}
    result, written = draw_stack(tmp_path, widths["match"], widths["parity"])
    lines = result.stderr.strip().splitlines()
    assert result.returncode == 2 and not written and len(lines) == 1, result.stderr
    assert lines[0].endswith(f"perr_gate.{key}.w of 0.83 um is less than the 0.84 um of two fingers of 0.42 um")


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


# ------------------------------------------------------------------------------
# Precharge contact
# ------------------------------------------------------------------------------

# With a one-finger ML device beside a two-finger PL device the middle of the
# VDD columns is the one at the cell's right edge, which the PCB bar does not
# reach; the contact must go under the VDD column between the gates.
@pytest.mark.parametrize("ml, pl", [(0.89, 1.47), (1.10, 0.78)])
def test_precharge_gates_all_reach_pcb(tmp_path, ml, pl):
    from jonmatchsizer import netlist
    from jonmatchsizer.sizing import drawn
    data = json.loads(SIZES.read_text())
    data["ml_pre"]["ml"]["w"] = ml
    data["ml_pre"]["pl"]["w"] = pl
    for device in ("compare_bit", "compare_search", "reset"):
        data["cam_bit"][device]["w"] = 0.58
    path = tmp_path / "sizes.json"
    path.write_text(json.dumps(data))
    netlist.write("sky130", tmp_path / "netlist", path)
    extracted = drawn.row("sky130", path, tmp_path / "netlist", tmp_path, ("ml_pre",))
    assert extracted["ml_pre"].is_file()
    assert tile_errors("ml_pre", "cam_pbit", "PL", "right", "VDD", sizes=path) == (0, 0)
