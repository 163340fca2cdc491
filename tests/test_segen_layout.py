# ------------------------------------------------------------------------------
# test_segen_layout.py
# se_drv and se_gen layouts: build, mirrored rows, refused sizes
# ------------------------------------------------------------------------------

import json
import re

import pytest

from layout_runner import LAYOUT, SIZES, magic

# Two se_gen rows mirrored onto one rail, checked with Magic's full rules
TILE_CHECK = """\
set ::segen_tile 1
source {{{script}}}
lassign [draw_se_gen se_gen $env(JMS_SIZES)] width height
load se_gen_tile -silent
foreach {{y mirrored}} [rows_about $env(JMS_RAIL) $height] {{
    box 0um [format %.3fum $y] 0um [format %.3fum $y]
    getcell se_gen
    if {{$mirrored}} {{
        upsidedown
    }}
}}
puts "se_gen_tile_check: [full_drc_count se_gen_tile_check] errors"
quit -noprompt
"""


# ------------------------------------------------------------------------------
# Layout
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("cell", ["se_drv", "se_gen"])
def test_cell_builds(cell, tmp_path):
    result = magic(LAYOUT / f"{cell}.tcl", JMS_SIZES=SIZES, JMS_GDS_DIR=tmp_path)
    assert result.returncode == 0, result.stderr
    assert (tmp_path / f"{cell}.gds").stat().st_size > 0


@pytest.mark.parametrize("rail", ["VDD", "VSS"])
def test_rows_mirrored_about_a_rail_are_clean(rail, tmp_path):
    script = tmp_path / "se_gen_tile_check.tcl"
    script.write_text(TILE_CHECK.format(script=LAYOUT / "se_gen.tcl"))
    result = magic(script, JMS_RAIL=rail, JMS_SIZES=SIZES)
    found = re.findall(r"^se_gen_tile_check: (\d+) errors$", result.stdout, re.M)
    assert result.returncode == 0 and found == ["0"], result.stdout[-2000:] + result.stderr


# ------------------------------------------------------------------------------
# Sizes file
# ------------------------------------------------------------------------------

def driver_with(tmp_path, key, width):
    data = json.loads(SIZES.read_text())
    data["se_drv"][key]["w"] = width
    sizes = tmp_path / "sky130.json"
    sizes.write_text(json.dumps(data))
    return magic(LAYOUT / "se_drv.tcl", JMS_SIZES=sizes, JMS_GDS_DIR=tmp_path)


def test_width_beyond_the_row_fails(tmp_path):
    result = driver_with(tmp_path, "unit_pre", 3.0)
    lines = result.stderr.strip().splitlines()
    assert result.returncode == 2
    assert len(lines) == 1 and "se_drv.unit_pre.w = 3.0 does not fit the row" in lines[0]
    assert not (tmp_path / "se_drv.gds").exists()


# The pull-up of C folds any width above one least finger.
def test_pull_up_of_one_least_finger_builds(tmp_path):
    result = driver_with(tmp_path, "fall_p", 0.42)
    assert result.returncode == 0, result.stderr
    assert (tmp_path / "se_drv.gds").stat().st_size > 0


def test_pull_up_below_one_finger_fails(tmp_path):
    result = driver_with(tmp_path, "fall_p", 0.415)
    lines = result.stderr.strip().splitlines()
    assert result.returncode == 2
    assert len(lines) == 1 and "se_drv.fall_p.w must be at least 0.42 um" in lines[0]
    assert not (tmp_path / "se_drv.gds").exists()
