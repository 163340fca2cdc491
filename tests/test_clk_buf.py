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
from jonmatchsizer.sizing import clk_buf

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
