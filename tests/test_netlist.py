# ------------------------------------------------------------------------------
# test_netlist.py
# Cell netlists read back against the device table
# ------------------------------------------------------------------------------

import json
import os
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from jonmatchsizer import kits, netlist, sizes, spice
from jonmatchsizer.netlist import readback
from jonmatchsizer.sizing import equations, refine, size
from jonmatchsizer.sizing import word as word_deck

PORTS = {
    "cam_bit":  ("WL", "BL", "BLB", "SL", "SLB", "ML", "VRST", "VDD", "VSS"),
    "cam_vbit": ("WL", "BL", "BLB", "SL", "SLB", "ML", "VRST", "VDD", "VSS"),
    "cam_pbit": ("WL", "BL", "BLB", "SL", "SLB", "PL", "VRST", "VDD", "VSS"),
}

NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8"

# Device table with LINE standing for ML or PL
#   name   model  drain   gate    source  bulk   size
DEVICES = (
    ("pu0", PFET, "Q",    "QB",   "VDD",  "VDD", "pull_up"),
    ("pu1", PFET, "QB",   "Q",    "VDD",  "VDD", "pull_up"),
    ("pd0", NFET, "Q",    "QB",   "VSS",  "VSS", "pull_down"),
    ("pd1", NFET, "QB",   "Q",    "VSS",  "VSS", "pull_down"),
    ("ax0", NFET, "BL",   "WL",   "Q",    "VSS", "access"),
    ("ax1", NFET, "BLB",  "WL",   "QB",   "VSS", "access"),
    ("ct0", NFET, "LINE", "Q",    "N1",   "VSS", "compare_bit"),
    ("cs0", NFET, "N1",   "SLB",  "VSS",  "VSS", "compare_search"),
    ("ct1", NFET, "LINE", "QB",   "N2",   "VSS", "compare_bit"),
    ("cs1", NFET, "N2",   "SL",   "VSS",  "VSS", "compare_search"),
    ("rst", NFET, "Q",    "VRST", "VSS",  "VSS", "reset"),
)


def run_cli(*arguments):
    return subprocess.run(
        [sys.executable, "-m", "jonmatchsizer.cli", *arguments],
        capture_output=True, text=True,
    )


ROW_CELLS = ("ml_pre", "perr_gate", "ml_sense", "cam_word", "se_drv", "se_gen", "clk_buf",
             "err_merge", "sl_drv", "slr_drv", "par_gen")


@pytest.fixture(scope="module")
def every_cell(tmp_path_factory):
    out_dir = tmp_path_factory.mktemp("netlist")
    paths = netlist.write("sky130", out_dir)
    return {path.stem: path for path in paths}


@pytest.fixture(scope="module")
def written(every_cell):
    return {cell: path for cell, path in every_cell.items() if cell in PORTS}


# ------------------------------------------------------------------------------
# Structure
# ------------------------------------------------------------------------------

def test_one_file_per_cell(every_cell):
    assert sorted(every_cell) == sorted(list(PORTS) + list(ROW_CELLS) + list(netlist.LOADS))

    for cell, path in every_cell.items():
        text = path.read_text()
        assert list(readback.parse(text)) == [cell]
        for statement in text.lower().splitlines():
            assert not statement.startswith((".include", ".lib", ".model"))
            assert statement.strip() != ".end"
        assert text.lower().rstrip().endswith(".ends")


@pytest.mark.parametrize("cell", sorted(PORTS))
def test_cell_devices(written, cell):
    subckt = readback.read(written[cell])[cell]
    table = sizes.load("sky130")["cam_bit"]
    line = PORTS[cell][5]

    assert subckt.ports == PORTS[cell]
    assert len(subckt.devices) == 11
    assert {device.name for device in subckt.devices} == {f"x{row[0]}" for row in DEVICES}
    assert sum(device.model == PFET for device in subckt.devices) == 2
    assert sum(device.model == NFET for device in subckt.devices) == 9

    for name, model, *nets, size in DEVICES:
        device = subckt.device(f"x{name}")
        nets = tuple(line if net == "LINE" else net for net in nets)
        assert (device.model, device.nets) == (model, nets), name
        assert readback.number(device.params["w"]) == pytest.approx(table[size].w), name
        assert readback.number(device.params["l"]) == pytest.approx(table[size].l), name
        assert readback.number(device.params["m"]) == 1, name


def test_sizes_reach_netlist(tmp_path):
    data = json.loads((sizes.ROOT / "sizes" / "sky130.json").read_text())
    data["cam_bit"]["access"] = {"w": 0.55, "l": 0.18}
    data["cam_bit"]["pull_up"] = {"w": 20.0, "l": 4.0}
    sizes_path = tmp_path / "sky130.json"
    sizes_path.write_text(json.dumps(data))

    netlist.write("sky130", tmp_path / "out", sizes_path)
    subckt = readback.read(tmp_path / "out" / "cam_vbit.spice")["cam_vbit"]

    for name in ("xax0", "xax1"):
        assert readback.number(subckt.device(name).params["w"]) == pytest.approx(0.55)
        assert readback.number(subckt.device(name).params["l"]) == pytest.approx(0.18)
    assert readback.number(subckt.device("xpu1").params["w"]) == pytest.approx(20.0)
    assert readback.number(subckt.device("xpd1").params["w"]) == pytest.approx(0.42)


# ------------------------------------------------------------------------------
# Row testbench parameters
# ------------------------------------------------------------------------------

def row_parameters(path):
    values = {}
    for line in Path(path).read_text().splitlines():
        match = re.fullmatch(r"\.param (\w+) += (\S+)", line)
        if match:
            values[match.group(1)] = float(match.group(2))
    return values


def committed_with(tmp_path, change):
    data = json.loads((sizes.ROOT / "sizes" / "sky130.json").read_text())
    change(data)
    sizes_path = tmp_path / "sky130.json"
    sizes_path.write_text(json.dumps(data))
    return sizes_path


def test_row_parameters_follow_the_sizes_and_the_word_testbench(tmp_path):
    def change(data):
        data["clock"] = {"se_delay_ns": 1.1, "high_share": 0.4}
    sizes_path = committed_with(tmp_path, change)

    netlist.write("sky130", tmp_path / "out", sizes_path)
    values = row_parameters(tmp_path / "out" / netlist.ROW_PARAMETERS)

    table = json.loads(sizes_path.read_text())
    corner = equations.Corner.from_table(
        kits.load("sky130").CORNERS[size.CORNER].vdd, table["device_data"][size.CORNER])
    load = word_deck.loads(corner, table, simulated=1)
    timing = word_deck.Timing()
    expected = {
        "row_period":    refine.CYCLE_LIMIT,
        "row_high":      0.4,
        "row_se_delay":  1.1e-9,
        "row_sl_delay":  timing.sl_delay,
        "row_pre_on":    timing.pre_on,
        "row_encoder":   word_deck.ENCODER,
        "row_decide":    word_deck.DECIDE,
        "row_steps":     word_deck.STEPS,
        "row_c_sl":      load.c_sl,
        "row_c_err":     load.c_err_rows + load.c_err_wire,
    }
    for name, value in expected.items():
        assert values[name] == pytest.approx(value, rel=1e-5), name


def test_row_bench_reads_only_written_parameters(tmp_path):
    netlist.write("sky130", tmp_path)
    written = set(row_parameters(tmp_path / netlist.ROW_PARAMETERS))
    lines = (sizes.ROOT / "benches" / "row.sp").read_text().splitlines()
    deck = "\n".join(line for line in lines if not line.startswith("*"))

    # a .param of the deck's own would win over the written one
    assert not re.findall(r"(?im)^\.param\s+row_", deck)
    used = set(re.findall(r"\brow_\w+", deck))
    assert used and used <= written, sorted(used - written)


def test_signoff_loads_the_row_parameters():
    config = tomllib.loads((sizes.ROOT / "signoff" / "cam16x10_sky130.toml").read_text())
    path = netlist.default_dir("sky130") / netlist.ROW_PARAMETERS

    assert str(path.relative_to(sizes.ROOT)) in config["spice"]["include"]


@pytest.mark.parametrize("change, expected", [
    (lambda data: data.pop("clock"),
     "clock.se_delay_ns is missing or not a positive number"),
    (lambda data: data["clock"].update(high_share=0),
     "clock.high_share is missing or not a positive number"),
    (lambda data: data["clock"].update(se_delay_ns="1.0"),
     "clock.se_delay_ns is missing or not a positive number"),
    (lambda data: data["clock"].update(high_share=1.0),
     "clock.high_share = 1.0 is not below 1"),
    (lambda data: data["device_data"].pop(size.CORNER), f"device_data.{size.CORNER} is missing"),
    (lambda data: data["device_data"][size.CORNER]["nfet"].pop("cgate_ff_per_um"),
     f"device_data.{size.CORNER}.nfet: device data lack cgate_ff_per_um"),
    (lambda data: data["margin"]["corners"].pop("ss"), "margin.corners.ss is missing"),
    (lambda data: data["margin"]["corners"]["tt"].update(sigma_mv="68.3"),
     'margin.corners.tt.sigma_mv = "68.3" is not a positive number'),
    (lambda data: data["trim"].update(ff=8), "trim.ff = 8 is not a trim code from 0 to 7"),
    (lambda data: data["trim"].update(nokit=1),
     "trim.nokit is not a corner of the kit (known: tt, ss, ff)"),
])
def test_row_parameters_refuse_missing_or_garbled_input(tmp_path, change, expected):
    sizes_path = committed_with(tmp_path, change)

    with pytest.raises(netlist.NetlistError) as error:
        netlist.write("sky130", tmp_path / "out", sizes_path)
    assert str(error.value) == f"{sizes_path}: {expected}"
    assert not (tmp_path / "out").exists()


@pytest.mark.parametrize("share", [0.001, 0.999])
def test_row_parameters_take_a_high_share_just_inside_its_limits(tmp_path, share):
    sizes_path = committed_with(tmp_path, lambda data: data["clock"].update(high_share=share))

    netlist.write("sky130", tmp_path / "out", sizes_path)
    assert row_parameters(tmp_path / "out" / netlist.ROW_PARAMETERS)["row_high"] == share


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def test_cli_writes_cells(tmp_path):
    result = run_cli("netlist", "--kit", "sky130", "--out", str(tmp_path))

    assert result.returncode == 0, result.stderr
    assert sorted(path.name for path in tmp_path.iterdir()) == sorted(
        [f"{cell}.spice" for cell in list(PORTS) + list(ROW_CELLS) + list(netlist.LOADS)] + [netlist.ROW_PARAMETERS])


def test_cli_sg13g2_not_built(tmp_path):
    result = run_cli("netlist", "--kit", "ihp-sg13g2", "--out", str(tmp_path))

    assert result.returncode == 2
    assert result.stderr.splitlines() == [
        "jonmatchsizer: the SG13G2 generators are not built yet"]
    assert list(tmp_path.iterdir()) == []


def test_readback_rejects_garbled():
    with pytest.raises(readback.ReadbackError):
        readback.parse(".subckt cam_bit A B\nxa A B nfet w=1\n")
    with pytest.raises(readback.ReadbackError):
        readback.parse("+ A B\n")
    with pytest.raises(readback.ReadbackError):
        readback.number("'w/2'")


# ------------------------------------------------------------------------------
# Simulator load
# ------------------------------------------------------------------------------

def test_cells_load_in_ngspice(written, tmp_path):
    kit = kits.load("sky130")
    pdk_root = os.environ.get("PDK_ROOT")
    assert pdk_root, "PDK_ROOT is not set"
    library = Path(pdk_root) / kit.MODEL_LIBRARY
    assert library.is_file(), f"{library} not found"
    assert shutil.which("ngspice"), "ngspice not found"

    # Write a 1 into every cell, then clear it with VRST
    includes = "\n".join(f".include {path}" for path in written.values())
    instances = "\n".join(
        f"X{cell} WL BL BLB SL SLB {PORTS[cell][5]} VRST VDD VSS {cell}" for cell in written)
    measures = "\n".join(
        f"meas tran {cell}_written find v(x{cell}.q) at=4n\n"
        f"meas tran {cell}_cleared find v(x{cell}.q) at=8n"
        for cell in written)
    deck = tmp_path / "load.spice"
    deck.write_text(f"""cam cells load check
.lib {library} tt
{includes}
Vdd  VDD  0 {kit.VDD}
Vss  VSS  0 0
Vwl  WL   0 pwl(0 0 1n 0 1.1n {kit.VDD} 3n {kit.VDD} 3.1n 0)
Vrst VRST 0 pwl(0 0 5n 0 5.1n {kit.VDD} 7n {kit.VDD} 7.1n 0)
Vbl  BL   0 {kit.VDD}
Vblb BLB  0 0
Vsl  SL   0 0
Vslb SLB  0 0
Vml  ML   0 {kit.VDD}
Vpl  PL   0 {kit.VDD}
{instances}
.tran 20p 8n
.control
run
{measures}
.endc
.end
""")

    names = [f"{cell}_{state}" for cell in written for state in ("written", "cleared")]
    values = spice.run(deck.read_text(), tmp_path / "run", expect=names)
    for cell in written:
        assert values[f"{cell}_written"] > 0.9 * kit.VDD, cell
        assert values[f"{cell}_cleared"] < 0.1 * kit.VDD, cell
