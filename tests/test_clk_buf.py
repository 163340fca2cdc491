# ------------------------------------------------------------------------------
# test_clk_buf.py
# Clock buffer sizes, loads and hand delay
# ------------------------------------------------------------------------------

import copy
import json
import re

import pytest

from jonmatchsizer import sizes
from jonmatchsizer.netlist import clkbuf
from jonmatchsizer.sizing import clk_buf, sl_drv

ROOT   = sizes.ROOT
TABLE  = json.loads((ROOT / "sizes" / "sky130.json").read_text())
DECK   = ROOT / "benches" / "clk_buf.sp"
SS_VDD = 1.6


def test_committed_section_is_computed():
    assert TABLE[clk_buf.SECTION] == clk_buf.section(TABLE)


def test_section_keys_match_netlist():
    assert set(clk_buf.section(TABLE)) == set(clkbuf.size_keys())


def test_widths_clamped_to_kit_bounds():
    assert clk_buf._grid(0.41) == pytest.approx(0.42)
    assert clk_buf._grid(0.43) == pytest.approx(0.43)
    assert clk_buf._grid(20.01) == pytest.approx(20.0)
    assert clk_buf._grid(19.99) == pytest.approx(19.99)


def test_missing_corner_fails():
    table = copy.deepcopy(TABLE)
    del table["device_data"]["ss"]
    with pytest.raises(clk_buf.ClockError, match="device_data.ss"):
        clk_buf.section(table)


def test_garbled_gate_capacitance_fails():
    table = copy.deepcopy(TABLE)
    table["device_data"]["ss"]["pfet"]["cgate_ff_per_um"] = "1.3"
    with pytest.raises(clk_buf.ClockError, match="pfet.cgate_ff_per_um"):
        clk_buf.loads(table)


def test_missing_consumer_width_fails():
    table = copy.deepcopy(TABLE)
    del table["ml_pre"]["ml"]["w"]
    with pytest.raises(clk_buf.ClockError, match="ml_pre.ml.w"):
        clk_buf.loads(table)


def test_longest_branch_in_both_orders():
    for slow, fast in (("row", "reg"), ("reg", "row")):
        table = copy.deepcopy(TABLE)
        section = table[clk_buf.SECTION]
        for kind in ("n", "p"):
            section[f"{slow}_{kind}"]["w"] = 0.42
            section[f"{fast}_{kind}"]["w"] = 20.0
        branch, _ = clk_buf.longest(table, SS_VDD)
        assert branch == f"CLK_{slow.upper()}"


def test_deck_loads_match_sizing():
    text = DECK.read_text()
    names = {"CLK_ROW": "c_row", "PCB_ROW": "c_pcb_row", "PCB_ERR": "c_pcb_err",
             "CLK_SL": "c_sl", "CLK_REG": "c_reg"}
    for branch, value in clk_buf.loads(TABLE).items():
        found = re.search(rf"^\.param {names[branch]}\s*=\s*([0-9.]+)f", text, re.MULTILINE)
        assert found, f"{names[branch]} is not in the deck"
        assert float(found.group(1)) == pytest.approx(value, abs=0.05)


# Runs the extracted cell at ss. The GDS and netlists must be built first
# (make build); without them the run fails and so does the test.
def test_hand_delay_within_30_percent_of_ngspice(periphery_runs):
    result = periphery_runs["clk_buf"].result()
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    found = re.search(r"clk_buf ss:.*?\binsertion_ps=([0-9.]+)", result.stdout)
    assert found, result.stdout[-2000:]
    measured = float(found.group(1)) * 1e-12
    _, hand = clk_buf.longest(TABLE, SS_VDD)
    assert abs(hand - measured) / measured < 0.30


def test_pcb_falls_after_search_lines_by_margin():
    margin = clk_buf.check_hold(TABLE, SS_VDD)
    assert margin >= clk_buf.HOLD_MARGIN
    assert clk_buf.pcb_fall(TABLE, SS_VDD) >= sl_drv.line_delay(TABLE, SS_VDD) + clk_buf.HOLD_MARGIN


@pytest.mark.parametrize("past, fails", [(-0.5e-12, False), (0.5e-12, True)])
def test_hold_margin_limit(monkeypatch, past, fails):
    fall = clk_buf.pcb_fall(TABLE, SS_VDD)
    line = fall - clk_buf.HOLD_MARGIN + past
    monkeypatch.setattr(sl_drv, "line_delay", lambda table, vdd, corner=sl_drv.CORNER: line)
    if fails:
        with pytest.raises(clk_buf.ClockError, match="under the 60 ps margin"):
            clk_buf.check_hold(TABLE, SS_VDD)
    else:
        assert clk_buf.check_hold(TABLE, SS_VDD) == pytest.approx(clk_buf.HOLD_MARGIN - past)


def test_slow_line_leaves_hold_sizes_wider():
    table = copy.deepcopy(TABLE)
    for kind in ("n", "p"):
        table[sl_drv.SECTION][f"drive_{kind}"]["w"] /= 2.0
    slow = clk_buf.stages(table)
    assert slow["hold"][0] > clk_buf.stages(TABLE)["hold"][0]
    table[clk_buf.SECTION] = clk_buf.section(table)
    assert clk_buf.check_hold(table, SS_VDD) >= clk_buf.HOLD_MARGIN
