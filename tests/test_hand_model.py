# ------------------------------------------------------------------------------
# test_hand_model.py
# Hand equations against ngspice at one point
# ------------------------------------------------------------------------------

import json
from pathlib import Path

import pytest

from jonmatchsizer.sizing import equations, size, word

ROOT = Path(__file__).resolve().parents[1]

TOLERANCE = 0.30


@pytest.fixture(scope="module")
def point(word_points):
    """The committed sizes at ss: hand figures and the final word-deck run on the
    drawn row."""
    return (size.hand_figures(word_points["corner"], word_points["table"], 8, 16),
            size.ngspice_figures(word_points["ss"]))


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
    "pfet_lvt": {"idsat_ua_per_um": 100.0, "stack_ratio": 0.5, "vth_v": 0.35, "vdsat_v": 0.9,
                 "cgate_ff_per_um": 2.9, "cdrain_ff_per_um": 0.5},
}


def test_sense_threshold_and_gate_load():
    corner = equations.Corner.from_table(1.6, TABLE)
    # reference stack 0.42 * 300 * 0.55 = 69.3 uA against 3 um of 100 uA per um
    drive = 1.6 - 0.35
    assert equations.trip_current(corner) == pytest.approx(69.3e-6)
    assert equations.v_trip(corner, 3.0) == pytest.approx(
        drive - drive * (69.3 / 300.0) ** (1 / 1.5), rel=1e-6)
    # a sense PMOS weaker than the reference stack leaves no trip point
    with pytest.raises(equations.ModelError):
        equations.v_trip(corner, 0.69)
    # the sense adds its low-threshold PMOS gate, 2.9 fF per um, to the line
    # the sense PMOS gate, 2.9 fF per um, loads the line below 1.25 V only:
    # over 1.6 V to 0 that is 1.25 / 1.6 of the swing, and none above 1.3 V
    bare = equations.c_ml(corner, 1, 0.5, 0.42, 1e-9, 0.0, 0.0)
    loaded = equations.c_ml(corner, 1, 0.5, 0.42, 1e-9, 3.0, 0.0)
    assert loaded - bare == pytest.approx(3.0 * 2.9e-15 * 1.25 / 1.6)
    bare = equations.c_ml(corner, 1, 0.5, 0.42, 1e-9, 0.0, 0.0, low=1.3)
    loaded = equations.c_ml(corner, 1, 0.5, 0.42, 1e-9, 3.0, 0.0, low=1.3)
    assert loaded == pytest.approx(bare)


def test_error_path_is_line_then_one_nand_pmos():
    corner = equations.Corner.from_table(1.6, TABLE)
    # 30 fF through a 1 um stack of 0.55 * 300 uA, then 10 fF through 2 um of
    # 120 uA per um, each to half supply, with half of each input ramp
    current = 0.55 * 300e-6
    line = 30e-15 * 0.8 / current + 0.5 * 40e-12
    nand = 10e-15 * 0.8 / (2 * 120e-6) + 0.5 * 30e-15 * 1.6 / current
    assert equations.t_err(corner, 30e-15, 1.0, 1.0, 2.0, 10e-15, match_ramp=40e-12) \
        == pytest.approx(line + nand, rel=1e-6)


def test_match_line_counts_both_drains_and_the_inner_node():
    corner = equations.Corner.from_table(1.6, TABLE)
    # full swing: two stored-bit drains, and for the share of the swing under
    # VDD - Vth = 1.0 V the inner node's two drains and the channel of the 0.5 um device
    full = equations.c_ml(corner, 1, 0.5, 0.42, 1e-9, 0.0, 0.0)
    drains = 0.8e-15 * 2 * 0.5
    inner = 0.8e-15 * (0.5 + 0.42) + 1.5e-15 * 0.5
    assert full == pytest.approx(drains + inner * 1.0 / 1.6 + 0.55e-15 * 1e-9, rel=1e-6)
    # above VDD - Vth the inner node is held off
    top = equations.c_ml(corner, 1, 0.5, 0.42, 1e-9, 0.0, 0.0, low=1.1)
    assert top == pytest.approx(drains + 0.55e-15 * 1e-9, rel=1e-6)
    with pytest.raises(equations.ModelError):
        equations.c_ml(corner, 1, 0.5, 0.42, 1e-9, 0.0, 0.0, low=1.6)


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
    broken = {"nfet": dict(TABLE["nfet"]), "pfet": dict(TABLE["pfet"]),
              "pfet_lvt": TABLE["pfet_lvt"]}
    del broken["pfet"]["vdsat_v"]
    with pytest.raises(equations.ModelError, match="vdsat_v"):
        equations.Corner.from_table(1.6, broken)
    broken = {"nfet": dict(TABLE["nfet"], idsat_ua_per_um=-1.0), "pfet": TABLE["pfet"],
              "pfet_lvt": TABLE["pfet_lvt"]}
    with pytest.raises(equations.ModelError):
        equations.Corner.from_table(1.6, broken)
    with pytest.raises(equations.ModelError, match="pfet"):
        equations.Corner.from_table(1.6, {"nfet": TABLE["nfet"]})
    with pytest.raises(equations.ModelError, match="pfet_lvt"):
        equations.Corner.from_table(1.6, {"nfet": TABLE["nfet"], "pfet": TABLE["pfet"]})


# ------------------------------------------------------------------------------
# Deck timing
# ------------------------------------------------------------------------------

def pwl_points(text, source):
    """Time and level pairs of a PWL source in a deck, levels as written,
    over its continuation lines."""
    lines = text.splitlines()
    for index, line in enumerate(lines):
        if line.split()[:1] == [source]:
            body = line
            for following in lines[index + 1:]:
                if not following.startswith("+"):
                    break
                body += " " + following[1:]
            inside = body[body.index("pwl(") + 4:body.rindex(")")].split()
            return [(float(inside[at]), inside[at + 1]) for at in range(0, len(inside), 2)]
    raise AssertionError(f"no {source} in the deck")


def test_search_lines_follow_both_clock_edges_by_one_delay():
    table = json.loads((ROOT / "sizes" / "sky130.json").read_text())
    corner = equations.Corner.from_table(1.6, table["device_data"]["ss"])
    timing = word.Timing()
    text = word.deck("", [], 1.6, table, corner, 1.0e-9, 0.105)
    clock = pwl_points(text, "Vclk")
    line = pwl_points(text, "Vsl0")
    precharge = pwl_points(text, "Vpcb")

    # CLK falls at its second point and rises at its fourth; SL is at 50 % mid-ramp
    rise = (line[1][0] + line[2][0]) / 2.0 - clock[1][0]
    fall = (line[3][0] + line[4][0]) / 2.0 - clock[3][0]
    assert rise == pytest.approx(timing.sl_delay, abs=1e-15)
    assert fall == pytest.approx(timing.sl_delay, abs=1e-15)

    # PCB starts to fall once the search lines are low
    assert line[2][1] == "{vdd}" and line[4][1] == "0"
    assert precharge[3][0] >= line[4][0] - 1e-15
    assert precharge[3][0] - line[4][0] < timing.edge
