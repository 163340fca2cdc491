# ------------------------------------------------------------------------------
# test_tiling.py
# Storage cells tile by abutment without DRC errors
# ------------------------------------------------------------------------------

import json
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "layout" / "sky130" / "tile_check.tcl"


def tile_errors(cell, line, sizes, trim=0.0, rail="VDD"):
    magic = shutil.which("magic")
    assert magic, "magic is not on the path"
    rcfile = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"
    assert rcfile.is_file(), f"{rcfile} is missing"
    environment = dict(os.environ, JMS_CELL=cell, JMS_LINE=line, JMS_SIZES=str(sizes),
                       JMS_PITCH_TRIM=str(trim), JMS_RAIL=rail)
    result = subprocess.run([magic, "-dnull", "-noconsole", "-rcfile", str(rcfile), str(SCRIPT)],
                            cwd=ROOT, env=environment, capture_output=True, text=True, timeout=600)
    found = re.findall(r"^tile_check: (\d+) errors$", result.stdout, re.M)
    return result.returncode, (int(found[0]) if found else None), result.stderr


# rows mirrored about VDD and about VSS share that rail
@pytest.mark.parametrize("rail", ["VDD", "VSS"])
@pytest.mark.parametrize("cell, line", [("cam_bit", "ML"), ("cam_vbit", "ML"), ("cam_pbit", "PL")])
def test_cells_tile_clean(cell, line, rail):
    status, count, _ = tile_errors(cell, line, ROOT / "sizes" / "sky130.json", rail=rail)
    assert status == 0 and count == 0


def test_pitch_just_under_the_drawn_width_fails():
    status, count, _ = tile_errors("cam_bit", "ML", ROOT / "sizes" / "sky130.json", trim=0.01)
    assert status == 0 and count and count > 0


def test_garbled_sizes_fail(tmp_path):
    sizes = tmp_path / "sky130.json"
    sizes.write_text("{ not json")
    status, count, message = tile_errors("cam_bit", "ML", sizes)
    assert status == 2 and count is None and "not valid JSON" in message


def _sizes_with(tmp_path, **widths):
    data = json.loads((ROOT / "sizes" / "sky130.json").read_text())
    for device, width in widths.items():
        data["cam_bit"][device]["w"] = width
    path = tmp_path / "sky130.json"
    path.write_text(json.dumps(data))
    return path


@pytest.mark.parametrize("width", [0.42, 0.64])
def test_compare_row_at_the_refinement_bounds_tiles_clean(tmp_path, width):
    sizes = _sizes_with(tmp_path, compare_bit=width, compare_search=width, reset=width)
    status, count, _ = tile_errors("cam_bit", "ML", sizes)
    assert status == 0 and count == 0


def test_unequal_widths_in_one_row_are_refused(tmp_path):
    sizes = _sizes_with(tmp_path, compare_bit=0.56, compare_search=0.62, reset=0.62)
    status, count, message = tile_errors("cam_bit", "ML", sizes)
    assert status == 2 and count is None and "must be equal" in message
