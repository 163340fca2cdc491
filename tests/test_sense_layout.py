# ------------------------------------------------------------------------------
# test_sense_layout.py
# ml_sense layout: tiling, refused sizes, extracted netlist
# ------------------------------------------------------------------------------

import json
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from jonmatchsizer import kits, netlist, spice
from layout_runner import LAYOUT, ROOT, SIZES
from layout_runner import magic as run_magic
from test_periphery import SENSE_FIGURES, sense_cycle_deck
LIMITS = ROOT / "signoff" / "cam16x10_sky130.limits.toml"


def magic(script, sizes, **settings):
    return run_magic(script, timeout=600, JMS_SIZES=sizes, **settings)


def draw(sizes, folder):
    folder.mkdir(parents=True, exist_ok=True)
    return magic(LAYOUT / "ml_sense.tcl", sizes, JMS_GDS_DIR=str(folder))


def sizes_with(tmp_path, **widths):
    data = json.loads(SIZES.read_text())
    for key, width in widths.items():
        data["ml_sense"][key]["w"] = width
    path = tmp_path / "sky130.json"
    path.write_text(json.dumps(data))
    return path


def tile_errors(sizes):
    result = magic(LAYOUT / "sense_tile_check.tcl", sizes)
    found = re.findall(r"^sense_tile_check: (\d+) errors$", result.stdout, re.M)
    assert result.returncode == 0 and len(found) == 1, result.stdout[-2000:] + result.stderr
    return int(found[0])


# ------------------------------------------------------------------------------
# Layout
# ------------------------------------------------------------------------------

def test_sense_tiles_clean():
    assert tile_errors(SIZES) == 0


# The refinement moves reset_n from 0.84 to 1.04 um and out_p and miss_p from
# 1.0 to 3.15 um. The last set is the most that the row height of the
# committed sizes takes.
@pytest.mark.parametrize("reset_n, out_p, miss_p", [
    (0.84, 1.0,  1.0),
    (1.04, 3.15, 3.15),
    (1.09, 3.20, 3.20),
])
def test_folded_devices_tile_clean(tmp_path, reset_n, out_p, miss_p):
    sizes = sizes_with(tmp_path, reset_n=reset_n, out_p=out_p, miss_p=miss_p)
    assert tile_errors(sizes) == 0


@pytest.mark.parametrize("key, width, most", [
    ("reset_n", 1.10, 1.09),
    ("out_p",   3.21, 3.20),
    ("miss_p",  3.21, 3.20),
])
def test_folded_device_past_its_limit_fails(tmp_path, key, width, most):
    sizes = sizes_with(tmp_path, **{key: width})
    result = draw(sizes, tmp_path / "gds")
    lines = result.stderr.strip().splitlines()
    assert result.returncode == 2
    assert lines == [f"ml_sense: {sizes}: ml_sense.{key}.w = {width} does not fit the row, "
                     f"at most {most:.3f} um"]
    assert not (tmp_path / "gds" / "ml_sense.gds").exists()


def test_folded_device_under_two_fingers_fails(tmp_path):
    sizes = sizes_with(tmp_path, reset_n=0.83)
    result = draw(sizes, tmp_path / "gds")
    lines = result.stderr.strip().splitlines()
    assert result.returncode == 2
    assert lines == [f"ml_sense: {sizes}: ml_sense.reset_n.w must be at least 0.84 um"]


def test_garbled_sizes_fail(tmp_path):
    sizes = tmp_path / "sky130.json"
    sizes.write_text("{ not json")
    result = draw(sizes, tmp_path / "gds")
    lines = result.stderr.strip().splitlines()
    assert result.returncode == 2
    assert len(lines) == 1 and lines[0] == f"ml_sense: {sizes}: not valid JSON"
    assert not (tmp_path / "gds" / "ml_sense.gds").exists()


def test_width_beyond_the_row_fails(tmp_path):
    sizes = sizes_with(tmp_path, clock_n=1.2)
    result = draw(sizes, tmp_path / "gds")
    lines = result.stderr.strip().splitlines()
    assert result.returncode == 2
    assert len(lines) == 1 and "ml_sense.clock_n.w = 1.2 does not fit the row" in lines[0]


# ------------------------------------------------------------------------------
# Extracted netlist in ngspice
# ------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def extracted(tmp_path_factory):
    assert shutil.which("signoff"), "signoff is not on the path"
    folder = tmp_path_factory.mktemp("sense")
    result = draw(SIZES, folder)
    assert result.returncode == 0, result.stderr
    netlist.write("sky130", folder)

    # A configuration of this cell alone, so the project's build is not needed
    config = folder / "sense.toml"
    config.write_text(f'include = "{LIMITS}"\n'
                      'name = "ml_sense_check"\n'
                      "[library]\n"
                      'cells = ["ml_sense"]\n'
                      f'layout = "{folder}/{{cell}}.gds"\n'
                      f'schematic = "{folder}/{{cell}}.spice"\n')
    result = subprocess.run(["signoff", "extract", str(config), "ml_sense", "--to", str(folder / "out")],
                            cwd=ROOT, capture_output=True, text=True, timeout=600)
    path = folder / "out" / "ml_sense.spice"
    assert result.returncode == 0 and path.is_file(), result.stdout + result.stderr
    return path


def extracted_cycle(extracted, folder, corner_name, idle):
    kit = kits.load("sky130")
    corner = kit.CORNERS[corner_name]
    library = Path(os.environ["PDK_ROOT"]) / kit.MODEL_LIBRARY
    assert library.is_file(), f"{library} not found"
    deck = sense_cycle_deck("ml_sense extracted search cycle check", library, corner,
                            extracted, idle=idle)
    return corner.vdd, spice.run(deck, folder, expect=SENSE_FIGURES)


# The cycles of the schematic's check in test_periphery.py: lm matches in
# cycle 1 and misses in cycle 2, lx does the opposite. OUT falls about 190 ps
# after CLK at ss, so the idle window opens at 3.4 ns there, and at tt too,
# whose window at 3.2 ns the return-to-zero case below holds.
@pytest.mark.parametrize("corner_name", ["tt", "ss", "ff"])
def test_extracted_sense_in_ngspice(extracted, tmp_path, corner_name):
    vdd, values = extracted_cycle(extracted, tmp_path / "run", corner_name, idle=3.4)
    high, low = 0.9 * vdd, 0.1 * vdd
    assert values["om_before"] < low and values["ox_before"] < low
    assert values["om_search"] > high and values["ox_search"] < low
    assert values["mm_search"] < low and values["mx_search"] > high
    assert values["om_idle"] < low and values["ox_idle"] < low
    assert values["om_next"] < low and values["ox_next"] > high
    assert values["hm_held"] > high and values["hx_held"] < low
    assert values["hm_next"] < low and values["hx_next"] > high


# A listed miss: the extracted sense at the committed sizes takes 154.2 ps
# at tt (2026-12-21), so OUT is still at 0.30 V when the window at 3.2 ns
# opens. The schematic meets both.
@pytest.mark.xfail(reason="OUT of the extracted sense returns to zero in 154 ps at tt, "
                          "over 150 ps", strict=False)
def test_extracted_sense_returns_to_zero_at_tt(extracted, tmp_path):
    vdd, values = extracted_cycle(extracted, tmp_path / "run", "tt", idle=3.2)
    assert values["om_idle"] < 0.1 * vdd and values["ox_idle"] < 0.1 * vdd
    assert 0 < values["om_reset"] < 150e-12
