# ------------------------------------------------------------------------------
# test_err_merge.py
# Error-line merge: sizes, netlist, layout limits, hand delay
# ------------------------------------------------------------------------------

import copy
import json
import os
import subprocess
from pathlib import Path

import pytest

from jonmatchsizer import netlist
from jonmatchsizer.netlist import errmerge, readback
from jonmatchsizer.sizing import err_merge

ROOT   = Path(__file__).resolve().parents[1]
SIZES  = ROOT / "sizes" / "sky130.json"
SCRIPT = ROOT / "layout" / "sky130" / "err_merge.tcl"

TOLERANCE = 0.30


@pytest.fixture(scope="module")
def table():
    return json.loads(SIZES.read_text())


# ------------------------------------------------------------------------------
# Sizes
# ------------------------------------------------------------------------------

def test_committed_latch_is_the_logical_effort_sizing(table):
    assert table[err_merge.SECTION] == err_merge.section(table)


def test_latch_widths_on_the_grid(table):
    for key, device in err_merge.section(table).items():
        assert device["l"] == (0.50 if key == "clock_n" else 0.15), key
        assert device["w"] >= 0.42, key
        assert round(device["w"] * 100) == pytest.approx(device["w"] * 100, abs=1e-9), key


def test_latch_input_is_the_load_the_nand_was_sized_for(table):
    corner = err_merge._corner(table)
    section = err_merge.section(table)
    c_in = corner.nmos.cgate * section["latch_n"]["w"] + corner.pmos.cgate * section["latch_p"]["w"]
    assert c_in == pytest.approx(err_merge.INPUT, rel=0.02)


def test_stronger_load_widens_the_output(table, monkeypatch):
    small = err_merge.section(table)
    monkeypatch.setattr(err_merge, "LOAD", 2 * err_merge.LOAD)
    large = err_merge.section(table)
    assert large["out_p"]["w"] > small["out_p"]["w"]
    assert large["latch_n"]["w"] < small["latch_n"]["w"] * 1.5


@pytest.mark.parametrize("change, message", [
    (lambda data: data.pop("device_data"), "device_data.ss is missing"),
    (lambda data: data["device_data"].pop("ss"), "device_data.ss is missing"),
    (lambda data: data["device_data"]["ss"]["nfet"].update(idsat_ua_per_um="fast"),
     "must be positive numbers"),
    (lambda data: data["device_data"]["ss"]["pfet"].pop("cgate_ff_per_um"), "lack cgate_ff_per_um"),
])
def test_garbled_device_data_is_refused(table, change, message):
    data = copy.deepcopy(table)
    change(data)
    with pytest.raises(err_merge.ErrMergeError, match=message):
        err_merge.section(data)


def test_missing_width_is_refused_by_the_hand_model(table):
    data = copy.deepcopy(table)
    del data["err_merge"]["out_p"]
    with pytest.raises(err_merge.ErrMergeError, match="err_merge.out_p is missing"):
        err_merge.delays(data)


# ------------------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def written(tmp_path_factory):
    out = tmp_path_factory.mktemp("netlist")
    netlist.write("sky130", out)
    return out


def test_netlist_ports_and_devices(written, table):
    cell = readback.read(written / "err_merge.spice")["err_merge"]
    assert cell.ports == errmerge.PORTS
    assert len(cell.devices) == 36

    keeper = cell.device("xkeep2")
    assert keeper.nets == ("ERR2", "ERRB2", "VDD", "VDD")
    assert readback.number(keeper.params["l"]) == pytest.approx(table["perr_merge"]["keeper"]["l"])
    for name, key in (("xln0", "latch_n"), ("xop", "out_p"), ("xckp", "clock_p")):
        device = cell.device(name)
        assert readback.number(device.params["w"]) == pytest.approx(table["err_merge"][key]["w"])


def test_latch_is_open_while_clk_is_low(written):
    cell = readback.read(written / "err_merge.spice")["err_merge"]
    # input stack: PMOS on CLK and NMOS on CLKB conduct with CLK low
    assert cell.device("xlp1").nets[1] == "CLK"
    assert cell.device("xln1").nets[1] == "CLKB"
    # feedback: the opposite phases
    assert cell.device("xhp1").nets[1] == "CLKB"
    assert cell.device("xhn1").nets[1] == "CLK"


@pytest.mark.parametrize("section, key", [("err_merge", "hold_n"), ("perr_merge", "keeper")])
def test_missing_size_is_one_line(tmp_path, table, section, key):
    data = copy.deepcopy(table)
    del data[section][key]
    path = tmp_path / "sky130.json"
    path.write_text(json.dumps(data))
    with pytest.raises(netlist.NetlistError, match=rf"{section}\.{key} is missing$"):
        netlist.write("sky130", tmp_path / "out", path)


# ------------------------------------------------------------------------------
# Layout
# ------------------------------------------------------------------------------

def _draw(tmp_path, data):
    path = tmp_path / "sky130.json"
    path.write_text(json.dumps(data))
    rcfile = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"
    environment = dict(os.environ, JMS_SIZES=str(path), JMS_GDS_DIR=str(tmp_path))
    result = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile), str(SCRIPT)],
                            capture_output=True, text=True, env=environment, cwd=tmp_path,
                            stdin=subprocess.DEVNULL, timeout=300)
    return result, tmp_path / "err_merge.gds"


# The input stack's PMOS has its pad on T2, which leaves 1.78 um under the
# PMOS row's top; the CLKB NMOS may be long, the logic may not.
@pytest.mark.parametrize("key, value, fits", [
    ("latch_p", {"w": 1.78, "l": 0.15}, True),
    ("latch_p", {"w": 1.79, "l": 0.15}, False),
    ("clock_n", {"w": 0.42, "l": 0.18}, True),
    ("clock_n", {"w": 0.42, "l": 0.185}, False),
    ("hold_n",  {"w": 0.42, "l": 0.18}, False),
])
def test_layout_limits(tmp_path, table, key, value, fits):
    data = copy.deepcopy(table)
    data["err_merge"][key] = value
    result, gds = _draw(tmp_path, data)
    if fits:
        assert result.returncode == 0, result.stderr
        assert gds.stat().st_size > 0
    else:
        assert result.returncode == 2
        lines = [line for line in result.stderr.splitlines() if line.strip()]
        assert len(lines) == 1 and f"err_merge.{key}" in lines[0], result.stderr
        assert not gds.exists()


def test_layout_refuses_a_missing_key(tmp_path, table):
    data = copy.deepcopy(table)
    del data["perr_merge"]["nand_p"]
    result, gds = _draw(tmp_path, data)
    assert result.returncode == 2
    assert "perr_merge.nand_p.w is missing" in result.stderr


# ------------------------------------------------------------------------------
# Hand delay against ngspice
# ------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def bench_ss(periphery_runs):
    """The bench at ss on the schematic netlists."""
    return periphery_runs["err_merge"].result()


@pytest.mark.parametrize("figure, quantity", [
    ("input_ps", "input"), ("perr_ps", "perr"), ("match_ps", "match")])
def test_hand_delay_within_30_percent(bench_ss, table, figure, quantity):
    hand = err_merge.delays(table, "ss")[quantity] * 1e12
    measured = bench_ss[figure]
    assert measured > 0
    assert abs(hand / measured - 1.0) <= TOLERANCE, f"{figure}: hand {hand:.1f}, ngspice {measured:.1f}"


def test_bench_latch_and_keeper(bench_ss):
    # the word sizing takes 50 ps of set-up, and the line stays over the NAND4's trip
    assert bench_ss["setup_ps"] < 50
    assert bench_ss["hold_mv"] > bench_ss["trip_mv"]
    assert bench_ss["held_pct"] > 90
