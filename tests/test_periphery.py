# ------------------------------------------------------------------------------
# test_periphery.py
# Row periphery cells and the word row netlist
# ------------------------------------------------------------------------------

import json
import os
import shutil
from pathlib import Path

import pytest

from jonmatchsizer import kits, netlist, sizes, spice
from jonmatchsizer.netlist import readback

NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8"
PFET_LVT = "sky130_fd_pr__pfet_01v8_lvt"

PORTS = {
    "ml_pre":    ("PCB", "ML", "PL", "VDD"),
    "perr_gate": ("ERR", "MATCH", "PE", "PCB", "VDD", "VSS"),
    "ml_sense":  ("LINE", "SE", "CLK", "OUT", "OUT_H", "MISS", "VDD", "VSS"),
}

# PMOS and NMOS count per cell
COUNTS = {
    "ml_pre":    (2, 0),
    "perr_gate": (1, 2),
    "ml_sense":  (22, 22),
}

#   name       model  drain   gate     source  bulk   size
PRECHARGE = (
    ("xpre_ml", PFET, "ML",   "PCB",   "VDD",  "VDD", "ml"),
    ("xpre_pl", PFET, "PL",   "PCB",   "VDD",  "VDD", "pl"),
)

ERROR_GATE = (
    ("xep",     NFET, "ERR",  "PE",    "NE",   "VSS", "parity"),
    ("xem",     NFET, "NE",   "MATCH", "VSS",  "VSS", "match"),
    ("xepre",   PFET, "NE",   "PCB",   "VDD",  "VDD", "inner"),
)

# Sense devices outside the logic sizes
SENSE_SIZES = {
    "xsp":   "sense_p",
    "xsep":  "pass_p",
    "xxr1":  "reset_n",
    "xxr0":  "reset_n",
    "xohp":  "drive_p",
    "xohn":  "drive_n",
    "xoutp": "out_p",
    "xoutn": "out_n",
    "xmissp": "miss_p",
    "xmissn": "miss_n",
    "xclkbp": "clock_p",
    "xclkbn": "clock_n",
    "xnap1": "clock_p",
    "xnmp1": "clock_p",
    "xnan0": "nand_n",
    "xnan1": "nand_n",
    "xnan2": "nand_n",
    "xnmn0": "nand_n",
    "xnmn1": "nand_n",
    "xnmn2": "nand_n",
}

WORD_PORTS = (
    ("WL", "VRST", "PCB", "SE", "CLK", "ERR", "MATCH", "MATCH_H", "PE")
    + tuple(f"{name}{bit}" for bit in range(8) for name in ("BL", "BLB", "SL", "SLB"))
    + ("BLV", "BLBV", "SLV", "SLBV", "BLP", "BLBP", "SLP", "SLBP", "VDD", "VSS")
)

WORD_CELLS = {
    "cam_bit":   8,
    "cam_vbit":  1,
    "cam_pbit":  1,
    "ml_pre":    1,
    "ml_sense":  2,
    "perr_gate": 1,
}


@pytest.fixture(scope="module")
def written(tmp_path_factory):
    out_dir = tmp_path_factory.mktemp("netlist")
    paths = netlist.write("sky130", out_dir)
    return {path.stem: path for path in paths}


def subckt(written, cell):
    cells = readback.read(written[cell])
    assert list(cells) == [cell]
    return cells[cell]


# The line sense's PMOS pair is the low-threshold device
LOW_THRESHOLD = ("xsp", "xsep")


def sense_key(device):
    if device.name.lower() in SENSE_SIZES:
        return SENSE_SIZES[device.name.lower()]
    return "logic_p" if device.model == PFET else "logic_n"


def is_pmos(device):
    return device.model in (PFET, PFET_LVT)


# ------------------------------------------------------------------------------
# Cells
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("cell", sorted(PORTS))
def test_cell_ports_and_devices(written, cell):
    cell_subckt = subckt(written, cell)
    pmos, nmos = COUNTS[cell]

    assert cell_subckt.ports == PORTS[cell]
    assert len(cell_subckt.devices) == pmos + nmos
    assert sum(is_pmos(device) for device in cell_subckt.devices) == pmos
    assert sum(device.model == NFET for device in cell_subckt.devices) == nmos
    for device in cell_subckt.devices:
        assert readback.number(device.params["m"]) == 1, device.name


@pytest.mark.parametrize("cell, table", [
    ("ml_pre",    PRECHARGE),
    ("perr_gate", ERROR_GATE),
])
def test_cell_connections(written, cell, table):
    cell_subckt = subckt(written, cell)
    section = sizes.load("sky130")[cell]

    assert {device.name for device in cell_subckt.devices} == {row[0] for row in table}
    for name, model, *nets, size in table:
        device = cell_subckt.device(name)
        assert (device.model, device.nets) == (model, tuple(nets)), name
        assert readback.number(device.params["w"]) == pytest.approx(section[size].w), name
        assert readback.number(device.params["l"]) == pytest.approx(section[size].l), name


def test_sense_uses_committed_sizes(written):
    cell_subckt = subckt(written, "ml_sense")
    section = sizes.load("sky130")["ml_sense"]

    assert len(cell_subckt.devices) == 44
    for device in cell_subckt.devices:
        low = device.name.lower() in LOW_THRESHOLD
        assert (device.model == PFET_LVT) == low, device.name
        key = sense_key(device)
        assert readback.number(device.params["w"]) == pytest.approx(section[key].w), device.name
        assert readback.number(device.params["l"]) == pytest.approx(section[key].l), device.name


def test_sense_uses_every_size_key(tmp_path):
    data = json.loads((sizes.ROOT / "sizes" / "sky130.json").read_text())
    keys = sorted(data["ml_sense"])
    for index, key in enumerate(keys):
        data["ml_sense"][key] = {"w": 1.0 + 0.1 * index, "l": 0.35 + 0.01 * index}
    sizes_path = tmp_path / "sky130.json"
    sizes_path.write_text(json.dumps(data))

    netlist.write("sky130", tmp_path / "out", sizes_path)
    cell_subckt = readback.read(tmp_path / "out" / "ml_sense.spice")["ml_sense"]

    used = set()
    for device in cell_subckt.devices:
        key = sense_key(device)
        size = data["ml_sense"][key]
        assert readback.number(device.params["w"]) == pytest.approx(size["w"]), device.name
        assert readback.number(device.params["l"]) == pytest.approx(size["l"]), device.name
        used.add(key)
    assert sorted(used) == keys


@pytest.mark.parametrize("length, refused", [(0.34, True), (0.35, False)])
def test_low_threshold_length_limit(tmp_path, length, refused):
    data = json.loads((sizes.ROOT / "sizes" / "sky130.json").read_text())
    data["ml_sense"]["pass_p"]["l"] = length
    sizes_path = tmp_path / "sky130.json"
    sizes_path.write_text(json.dumps(data))

    if refused:
        with pytest.raises(netlist.NetlistError, match="pass_p.l = 0.34 is below 0.35 um"):
            netlist.write("sky130", tmp_path / "out", sizes_path)
    else:
        netlist.write("sky130", tmp_path / "out", sizes_path)


@pytest.mark.parametrize("section, key", [
    ("ml_sense",  None),
    ("ml_sense",  "drive_n"),
    ("perr_gate", "parity"),
    ("se_drv",    None),
    ("se_drv",    "unit_cap"),
    ("se_drv",    "drive_p"),
])
def test_missing_size_is_reported(tmp_path, section, key):
    data = json.loads((sizes.ROOT / "sizes" / "sky130.json").read_text())
    if key is None:
        del data[section]
        expected = f"{section} is missing"
    else:
        del data[section][key]
        expected = f"{section}.{key} is missing"
    sizes_path = tmp_path / "sky130.json"
    sizes_path.write_text(json.dumps(data))

    with pytest.raises(netlist.NetlistError) as error:
        netlist.write("sky130", tmp_path / "out", sizes_path)
    assert str(error.value) == f"{sizes_path}: {expected}"


# ------------------------------------------------------------------------------
# Word row
# ------------------------------------------------------------------------------

def test_word_ports_and_instances(written):
    text = written["cam_word"].read_text().lower()
    word = subckt(written, "cam_word")

    assert word.ports == WORD_PORTS
    assert not any(line.startswith((".include", ".lib")) for line in text.splitlines())
    models = [device.model for device in word.devices]
    assert {model: models.count(model) for model in set(models)} == WORD_CELLS


def test_word_connections(written):
    word = subckt(written, "cam_word")

    for bit in range(8):
        device = word.device(f"xb{bit}")
        assert device.nets == (
            "WL", f"BL{bit}", f"BLB{bit}", f"SL{bit}", f"SLB{bit}", "ML", "VRST", "VDD", "VSS")
    assert word.device("xv").nets == (
        "WL", "BLV", "BLBV", "SLV", "SLBV", "ML", "VRST", "VDD", "VSS")
    assert word.device("xp").nets == (
        "WL", "BLP", "BLBP", "SLP", "SLBP", "PL", "VRST", "VDD", "VSS")
    assert word.device("xpre").nets == ("PCB", "ML", "PL", "VDD")
    match = word.device("xsm").nets
    assert match[:5] == ("ML", "SE", "CLK", "MATCH", "MATCH_H") and match[6:] == ("VDD", "VSS")
    assert word.device("xerr").nets == ("ERR", "MATCH", "PE", "PCB", "VDD", "VSS")

    # PE is the parity line's miss output; the unused outputs are nets of their own
    parity = word.device("xsp").nets
    assert parity[:3] == ("PL", "SE", "CLK") and parity[5:] == ("PE", "VDD", "VSS")
    nets = [net for device in word.devices for net in device.nets]
    for unused in (match[5], parity[3], parity[4]):
        assert unused not in word.ports
        assert nets.count(unused) == 1


# ------------------------------------------------------------------------------
# Sense in ngspice
# ------------------------------------------------------------------------------

# Figures of the sense cycle deck
SENSE_FIGURES = (
    "om_before", "ox_before", "om_search", "ox_search", "om_reset", "om_idle", "ox_idle",
    "hm_search", "hx_search", "hm_held", "hx_held", "om_next", "ox_next", "hm_next",
    "hx_next", "mm_before", "mx_before", "mm_search", "mx_search")


def sense_cycle_deck(title, library, corner, cell, idle=3.2):
    """Two search cycles of two ml_sense instances read from the netlist file cell.

    idle is the time (ns) at which OUT's idle window after the first search opens.
    """
    vdd = corner.vdd
    return f"""{title}
.lib {library} {corner.section}
.include {cell}
.temp {corner.temp}
Vdd VDD 0 {vdd}
Vss VSS 0 0
Vclk CLK 0 pwl(0 {vdd} 1n {vdd} 1.05n 0 3n 0 3.05n {vdd} 4n {vdd} 4.05n 0 6n 0)
Vse  SE  0 pwl(0 0 2n 0 2.05n {vdd} 3.5n {vdd} 3.55n 0 5n 0 5.05n {vdd})
Vlm  LM  0 pwl(0 {vdd} 4.3n {vdd} 4.5n 0)
Vlx  LX  0 pwl(0 {vdd} 1.2n {vdd} 1.5n 0 3.1n 0 3.3n {vdd})
Xm LM SE CLK OM HM MM VDD VSS ml_sense
Xx LX SE CLK OX HX MX VDD VSS ml_sense
Com OM 0 5f
Chm HM 0 5f
Cox OX 0 5f
Chx HX 0 5f
.tran 5p 6n
.control
run
meas tran om_before  max v(om) from=0.2n to=1.95n
meas tran ox_before  max v(ox) from=0.2n to=1.95n
meas tran om_search  find v(om) at=2.6n
meas tran ox_search  max v(ox) from=2.05n to=3n
meas tran om_reset   trig v(clk) val={vdd / 2} rise=1 targ v(om) val={vdd / 2} fall=1
meas tran om_idle    max v(om) from={idle}n to=4.95n
meas tran ox_idle    max v(ox) from={idle}n to=4.95n
meas tran hm_search  find v(hm) at=2.6n
meas tran hx_search  find v(hx) at=2.6n
meas tran hm_held    min v(hm) from=2.6n to=4.95n
meas tran hx_held    max v(hx) from=2.6n to=4.95n
meas tran om_next    max v(om) from=5.05n to=6n
meas tran ox_next    find v(ox) at=5.6n
meas tran hm_next    find v(hm) at=5.6n
meas tran hx_next    find v(hx) at=5.6n
meas tran mm_before  max v(mm) from=0.2n to=1.95n
meas tran mx_before  max v(mx) from=0.2n to=1.95n
meas tran mm_search  max v(mm) from=2.05n to=3n
meas tran mx_search  find v(mx) at=2.6n
.endc
.end
"""


def test_sense_in_ngspice(written, tmp_path):
    kit = kits.load("sky130")
    corner = kit.CORNERS["tt"]
    vdd = corner.vdd
    pdk_root = os.environ.get("PDK_ROOT")
    assert pdk_root, "PDK_ROOT is not set"
    library = Path(pdk_root) / kit.MODEL_LIBRARY
    assert library.is_file(), f"{library} not found"
    assert shutil.which("ngspice"), "ngspice not found"

    # Cycle 1 searches a matching line (lm) and a missing one (lx). In cycle 2
    # lm misses and lx matches, so the held outputs must keep cycle 1 until SE.
    high, low = 0.9 * vdd, 0.1 * vdd
    values = spice.run(sense_cycle_deck("ml_sense search cycle check", library, corner,
                                        written["ml_sense"]),
                       tmp_path / "run", expect=SENSE_FIGURES)

    # Return-to-zero output
    assert values["om_before"] < low
    assert values["ox_before"] < low
    assert values["om_search"] > high
    assert values["ox_search"] < low
    assert 0 < values["om_reset"] < 150e-12
    assert values["mm_before"] < low and values["mx_before"] < low
    assert values["mm_search"] < low and values["mx_search"] > high
    assert values["om_idle"] < low
    assert values["ox_idle"] < low
    assert values["om_next"] < low
    assert values["ox_next"] > high

    # Held output
    assert values["hm_search"] > high
    assert values["hx_search"] < low
    assert values["hm_held"] > high
    assert values["hx_held"] < low
    assert values["hm_next"] < low
    assert values["hx_next"] > high
