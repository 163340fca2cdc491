# ------------------------------------------------------------------------------
# test_hand_model.py
# Hand equations against ngspice at one point
# ------------------------------------------------------------------------------

import json
from pathlib import Path

import pytest

from jonmatchsizer import kits
from jonmatchsizer.sizing import devices, equations, refine, size

ROOT = Path(__file__).resolve().parents[1]
TOLERANCE = 0.30


@pytest.fixture(scope="module")
def point(tmp_path_factory):
    """The committed sizes at ss: hand figures and one final word-deck run."""
    folder = tmp_path_factory.mktemp("hand")
    table = json.loads((ROOT / "sizes" / "sky130.json").read_text())
    kit = kits.load("sky130")
    data = devices.device_data("sky130", corners=[size.CORNER], folder=folder / "devices")
    corner = equations.Corner.from_table(kit.CORNERS[size.CORNER].vdd, data[size.CORNER])
    se_delay = table.get("clock", {}).get("se_delay_ns", 1.2) * 1e-9
    target = table.get("margin", {}).get("target_mv", 105.0) * 1e-3
    measured = refine.final_run("sky130", size.CORNER, corner, table, se_delay, target,
                                folder / "word")
    return size.hand_figures(corner, table, 8, 16), size.ngspice_figures(measured)


@pytest.mark.parametrize("quantity", ["c_ml", "t_pre", "t_miss", "v_trip", "energy", "t_err"])
def test_hand_within_30_percent_of_ngspice(point, quantity):
    hand, measured = point
    assert measured[quantity] > 0
    assert abs(hand[quantity] / measured[quantity] - 1.0) <= TOLERANCE, (
        f"{quantity}: hand {hand[quantity]:.4g}, ngspice {measured[quantity]:.4g}")


# ------------------------------------------------------------------------------
# Model on its own
# ------------------------------------------------------------------------------

TABLE = {
    "nfet": {"idsat_ua_per_um": 300.0, "stack_ratio": 0.55, "vth_v": 0.6, "vdsat_v": 0.4,
             "cgate_ff_per_um": 1.5, "cdrain_ff_per_um": 0.8},
    "pfet": {"idsat_ua_per_um": 120.0, "stack_ratio": 0.45, "vth_v": 0.65, "vdsat_v": 0.8,
             "cgate_ff_per_um": 1.3, "cdrain_ff_per_um": 0.55},
}


def test_match_line_counts_both_drains_and_the_inner_node():
    corner = equations.Corner.from_table(1.6, TABLE)
    # full swing: two stored-bit drains, and for the share of the swing under
    # VDD - Vth = 1.0 V the inner node's two drains and the channel of the 0.5 um device
    full = equations.c_ml(corner, 1, 0.5, 0.42, 1e-9, 0.0, 0.0, 0.0)
    drains = 0.8e-15 * 2 * 0.5
    inner = 0.8e-15 * (0.5 + 0.42) + 1.5e-15 * 0.5
    assert full == pytest.approx(drains + inner * 1.0 / 1.6 + 0.55e-15 * 1e-9, rel=1e-6)
    # above VDD - Vth the inner node is held off
    top = equations.c_ml(corner, 1, 0.5, 0.42, 1e-9, 0.0, 0.0, 0.0, low=1.1)
    assert top == pytest.approx(drains + 0.55e-15 * 1e-9, rel=1e-6)
    with pytest.raises(equations.ModelError):
        equations.c_ml(corner, 1, 0.5, 0.42, 1e-9, 0.0, 0.0, 0.0, low=1.6)


def test_miss_time_is_charge_over_stack_current():
    corner = equations.Corner.from_table(1.6, TABLE)
    # 20 fF from 1.6 V to 0.8 V through a 1 um stack of 0.55 * 300 uA
    assert equations.t_miss(corner, 20e-15, 0.8, 1.0, 1.0) == pytest.approx(
        20e-15 * 0.8 / (0.55 * 300e-6), rel=1e-6)
    # a 60 ps search-line ramp starts the discharge 30 ps late
    assert equations.t_miss(corner, 20e-15, 0.8, 1.0, 1.0, ramp=60e-12) == pytest.approx(
        20e-15 * 0.8 / (0.55 * 300e-6) + 30e-12, rel=1e-6)


def test_precharge_tail_adds_to_the_saturated_part():
    corner = equations.Corner.from_table(1.6, TABLE)
    total = equations.t_pre(corner, 20e-15, 1.0)
    saturated = 20e-15 * (1.6 - 0.8) / 120e-6
    assert total > saturated
    # the tail from VDD - Vdsat to 95 %: C Vdsat / (2 I) ln((2 - u) / u), u = 0.08 / 0.8
    tail = 20e-15 * 0.8 / (2 * 120e-6) * __import__("math").log(1.9 / 0.1)
    assert total == pytest.approx(saturated + tail, rel=1e-6)


def test_garbled_device_data_fail():
    broken = {"nfet": dict(TABLE["nfet"]), "pfet": dict(TABLE["pfet"])}
    del broken["pfet"]["vdsat_v"]
    with pytest.raises(equations.ModelError, match="vdsat_v"):
        equations.Corner.from_table(1.6, broken)
    broken = {"nfet": dict(TABLE["nfet"], idsat_ua_per_um=-1.0), "pfet": TABLE["pfet"]}
    with pytest.raises(equations.ModelError):
        equations.Corner.from_table(1.6, broken)
    with pytest.raises(equations.ModelError, match="pfet"):
        equations.Corner.from_table(1.6, {"nfet": TABLE["nfet"]})
