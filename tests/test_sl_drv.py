# ------------------------------------------------------------------------------
# test_sl_drv.py
# Search-line driver sizes, loads and hand delay
# ------------------------------------------------------------------------------

import copy
import json
import re

import pytest

from jonmatchsizer import sizes
from jonmatchsizer.netlist import sldrv
from jonmatchsizer.sizing import sl_drv

ROOT   = sizes.ROOT
TABLE  = json.loads((ROOT / "sizes" / "sky130.json").read_text())
DECK   = ROOT / "benches" / "sl_drv.sp"
SS_VDD = 1.6


def test_committed_sections_are_computed():
    assert TABLE[sl_drv.SECTION] == sl_drv.section(TABLE)
    assert TABLE[sl_drv.SLR_SECTION] == sl_drv.slr_section(TABLE)


def test_section_keys_match_netlist():
    assert set(sl_drv.section(TABLE)) == set(sldrv.size_keys(sldrv.CELL))
    assert set(sl_drv.slr_section(TABLE)) == set(sldrv.size_keys(sldrv.SLR_CELL))


def test_widths_clamped_to_least():
    assert sl_drv._grid(0.41) == pytest.approx(0.42)
    assert sl_drv._grid(0.43) == pytest.approx(0.43)


def test_driver_follows_compare_width():
    narrow, wide = copy.deepcopy(TABLE), copy.deepcopy(TABLE)
    narrow["cam_bit"]["compare_search"]["w"] = 0.42
    wide["cam_bit"]["compare_search"]["w"] = 1.0
    assert sl_drv.line_load(narrow) < sl_drv.line_load(TABLE) < sl_drv.line_load(wide)
    assert sl_drv.stages(narrow)["drive"][0] < sl_drv.stages(wide)["drive"][0]


def test_missing_corner_fails():
    table = copy.deepcopy(TABLE)
    del table["device_data"]["ss"]
    with pytest.raises(sl_drv.DriverError, match="device_data.ss"):
        sl_drv.section(table)


def test_garbled_compare_width_fails():
    table = copy.deepcopy(TABLE)
    table["cam_bit"]["compare_search"]["w"] = "0.61"
    with pytest.raises(sl_drv.DriverError, match="compare_search.w"):
        sl_drv.line_load(table)


def test_missing_driver_width_fails():
    table = copy.deepcopy(TABLE)
    del table[sl_drv.SECTION]["drive_p"]["w"]
    with pytest.raises(sl_drv.DriverError, match="sl_drv.drive_p.w"):
        sl_drv.line_delay(table, SS_VDD)


def test_deck_loads_match_sizing():
    text = DECK.read_text()
    for name, value in (("c_line", sl_drv.line_load(TABLE)), ("c_slr", sl_drv.slr_load(TABLE))):
        found = re.search(rf"^\.param {name}\s*=\s*([0-9.]+)f", text, re.MULTILINE)
        assert found, f"{name} is not in the deck"
        assert float(found.group(1)) == pytest.approx(value, abs=0.05)


# The schematic at ss against the hand model. A missing ngspice or model file
# fails the test.
def test_hand_delay_within_30_percent_of_ngspice(periphery_runs):
    # the bench on the schematic netlists at ss, through the project's runner
    figures = periphery_runs["sl_drv"].result()
    measured = figures["sl_ps"] * 1e-12
    hand = sl_drv.line_delay(TABLE, SS_VDD)
    assert abs(hand - measured) / measured < 0.30
