# ------------------------------------------------------------------------------
# test_word_layout.py
# cam_word layout: mirrored rows and refused sizes
# ------------------------------------------------------------------------------

import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
LAYOUT = ROOT / "layout" / "sky130"
SIZES = ROOT / "sizes" / "sky130.json"


def magic(script, **settings):
    program = shutil.which("magic")
    assert program, "magic is not on the path"
    rcfile = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"
    assert rcfile.is_file(), f"{rcfile} is missing"
    environment = dict(os.environ, **{key: str(value) for key, value in settings.items()})
    return subprocess.run([program, "-dnull", "-noconsole", "-rcfile", str(rcfile), str(script)],
                          cwd=ROOT, env=environment, capture_output=True, text=True, timeout=900)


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
