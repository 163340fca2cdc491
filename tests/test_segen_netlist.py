# ------------------------------------------------------------------------------
# test_segen_netlist.py
# se_drv and se_gen netlists
# ------------------------------------------------------------------------------

import json

import pytest

from jonmatchsizer import netlist, sizes
from jonmatchsizer.netlist import readback, segen

SIZES = sizes.ROOT / "sizes" / "sky130.json"


@pytest.fixture(scope="module")
def written(tmp_path_factory):
    folder = tmp_path_factory.mktemp("netlist")
    netlist.write("sky130", folder)
    return {cell: readback.read(folder / f"{cell}.spice")[cell] for cell in segen.CELLS}


def nets(device):
    drain, gate, source, bulk = device.nets
    return {"d": drain, "g": gate, "s": source, "b": bulk}


# ------------------------------------------------------------------------------
# Driver
# ------------------------------------------------------------------------------

def test_driver_ports_and_device_count(written):
    driver = written[segen.DRIVER]
    assert driver.ports == segen.DRIVER_PORTS
    # front, trim inverters, seven units of four, then the clock inverter,
    # A, B, C with its pull-up and the driver's NMOS, and the driver's PMOS parts
    assert len(driver.devices) == 4 + 6 + 28 + 14 + segen.DRIVE_PARTS == 56


def test_codes_switch_one_two_and_four_units(written):
    driver = written[segen.DRIVER]
    switched = {}
    for device in driver.devices:
        if device.name.lower().startswith("xun"):
            gate = nets(device)["g"]
            switched[gate] = switched.get(gate, 0) + 1
    assert switched == {"TRIM0": 1, "TRIM1": 2, "TRIM2": 4}


def test_unit_capacitor_and_front_take_their_sizes(written):
    table = json.loads(SIZES.read_text())
    driver = written[segen.DRIVER]
    capacitor = driver.device("xuc3")
    assert nets(capacitor) == {"d": "VSS", "g": "LD3", "s": "VSS", "b": "VSS"}
    assert readback.number(capacitor.params["w"]) == table["se_drv"]["unit_cap"]["w"]
    assert readback.number(capacitor.params["l"]) == table["se_drv"]["unit_cap"]["l"]
    sense = driver.device("xsp")
    assert sense.model == "sky130_fd_pr__pfet_01v8_lvt"
    assert nets(sense)["g"] == "LINE"
    assert readback.number(sense.params["w"]) == table["ml_sense"]["sense_p"]["w"]
    assert nets(driver.device("xsep"))["g"] == "CLK"


def test_driver_pmos_parts_add_up(written):
    table = json.loads(SIZES.read_text())
    parts = [device for device in written[segen.DRIVER].devices
             if nets(device)["d"] == "SE" and device.model.endswith("pfet_01v8")]
    assert len(parts) == segen.DRIVE_PARTS
    total = sum(readback.number(device.params["w"]) for device in parts)
    assert total == pytest.approx(segen.DRIVE_PARTS * table["se_drv"]["drive_p"]["w"])


def test_pull_up_of_c_takes_fall_p(written):
    table = json.loads(SIZES.read_text())
    driver = written[segen.DRIVER]
    pull_up = driver.device("xcpf")
    assert pull_up.model == "sky130_fd_pr__pfet_01v8"
    assert nets(pull_up) == {"d": "C", "g": "CLKB", "s": "VDD", "b": "VDD"}
    assert readback.number(pull_up.params["w"]) == table["se_drv"]["fall_p"]["w"]
    assert nets(driver.device("xcp1")) == nets(pull_up)


# ------------------------------------------------------------------------------
# Replica row
# ------------------------------------------------------------------------------

def test_replica_misses_by_bit_0_only(written):
    row = written[segen.CELL]
    assert row.ports == segen.PORTS
    order = ("WL", "BL", "BLB", "SL", "SLB", "LINE", "VRST", "VDD", "VSS")
    for index in range(8):
        cell = dict(zip(order, row.device(f"xb{index}").nets))
        assert cell["SL"] == ("SLR" if index == 0 else "VSS")
        assert (cell["WL"], cell["BL"], cell["BLB"], cell["SLB"]) == ("VSS",) * 4
        assert (cell["LINE"], cell["VRST"]) == ("ML", "VDD")
    valid = dict(zip(order, row.device("xv").nets))
    parity = dict(zip(order, row.device("xp").nets))
    assert (valid["SL"], valid["LINE"]) == ("VSS", "ML")
    assert (parity["SL"], parity["LINE"]) == ("VSS", "PL")
    assert row.device("xdrv").nets[0] == "ML"
