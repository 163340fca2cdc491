# ------------------------------------------------------------------------------
# test_butterfly.py
# Hold noise margin from half-cell transfer curves
# ------------------------------------------------------------------------------

import pytest

from jonmatchsizer.measure.butterfly import (
    ButterflyError,
    hold_margin,
    lobes,
    read_hold_file,
)

VDD = 1.8
POINTS = 721


def ramp_inverter(low, high):
    """Transfer curve that is VDD below low, 0 above high and linear between."""
    def transfer(x):
        if x <= low:
            return VDD
        if x >= high:
            return 0.0
        return VDD * (high - x) / (high - low)
    return transfer


def curves(forward_transfer, backward_transfer):
    grid = [VDD * index / (POINTS - 1) for index in range(POINTS)]
    forward = [(x, forward_transfer(x)) for x in grid]
    backward = [(y, backward_transfer(y)) for y in grid]
    return forward, backward


# ------------------------------------------------------------------------------
# Against worked results
# ------------------------------------------------------------------------------

def test_symmetric_ramp_matches_hand_result():
    # both lobes hold a square of side VDD/2 - delta
    delta = 0.3
    transfer = ramp_inverter(VDD / 2 - delta, VDD / 2 + delta)
    forward, backward = curves(transfer, transfer)
    assert hold_margin(forward, backward) == pytest.approx(VDD / 2 - delta, abs=0.005)


def test_smaller_lobe_wins_in_both_orders():
    # step thresholds of 0.8 V and 0.9 V leave lobes of 0.8 V and 0.9 V
    early = ramp_inverter(0.8 - 0.001, 0.8 + 0.001)
    late = ramp_inverter(0.9 - 0.001, 0.9 + 0.001)
    for first, second in ((early, late), (late, early)):
        forward, backward = curves(first, second)
        sides = lobes(forward, backward)
        assert sides[0] == pytest.approx(0.9, abs=0.005)
        assert sides[1] == pytest.approx(0.8, abs=0.005)
        assert hold_margin(forward, backward) == pytest.approx(0.8, abs=0.005)


def test_monostable_pair_has_no_margin():
    # a half cell whose output never rises past 0.3 V leaves one stable point
    def broken(x):
        return 0.3 * (1.0 - x / VDD)
    forward, backward = curves(broken, ramp_inverter(0.6, 1.2))
    assert hold_margin(forward, backward) == 0.0


# ------------------------------------------------------------------------------
# Bad input
# ------------------------------------------------------------------------------

def test_short_curve_fails():
    with pytest.raises(ButterflyError):
        hold_margin([(0.0, VDD), (VDD, 0.0)], [(0.0, VDD), (VDD, 0.0)])


def test_not_a_number_fails():
    transfer = ramp_inverter(0.6, 1.2)
    forward, backward = curves(transfer, transfer)
    forward[10] = (forward[10][0], float("nan"))
    with pytest.raises(ButterflyError):
        hold_margin(forward, backward)


def test_missing_file_fails(tmp_path):
    with pytest.raises(ButterflyError, match="hold.txt"):
        read_hold_file(tmp_path / "hold.txt")


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "hold.txt"
    path.write_text(" 0.0 0.0 0.0 1.8 0.0 0.0 0.0 1.8\n 5e-3 oops\n")
    with pytest.raises(ButterflyError, match=":2:"):
        read_hold_file(path)


def test_short_row_fails(tmp_path):
    path = tmp_path / "hold.txt"
    path.write_text(" 0.0 0.0 0.0 1.8 0.0 0.0\n")
    with pytest.raises(ButterflyError, match="6 columns"):
        read_hold_file(path)
