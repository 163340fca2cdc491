# ------------------------------------------------------------------------------
# test_trim_figures.py
# Trim figures and the trim bench's post script
# ------------------------------------------------------------------------------

import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from jonmatchsizer.measure import trim

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "tests" / "cases" / "trim_run.txt"


def bench_text(delays, passes, lows=None, reserves=None, target=184.5, stored=1,
               limit=1600.0, miss=210.0, match=560.0):
    lows = lows or [1200.0 + 60.0 * code for code in range(len(delays))]
    reserves = reserves or [(250.0, 300.0)] * len(delays)
    lines = ["Note: a line the bench prints", f"target_mv = {target}",
             f"low_limit_ps = {limit}", f"stored_code = {stored}"]
    for code, (delay, met, low, (pl, ml)) in enumerate(zip(delays, passes, lows, reserves)):
        lines += [f"se_ps_{code} = {delay}", f"se_first_ps_{code} = {delay + 20}",
                  f"se_off_ps_{code} = 200.0", f"low_ps_{code} = {low}",
                  f"reserve_pl_ps_{code} = {pl}", f"reserve_ml_ps_{code} = {ml}",
                  f"pass_{code} = {int(met)}"]
    lines += [f"miss_mv = {miss}", f"match_mv = {match}"]
    return "\n".join(lines) + "\n"


RISING  = [800.0, 850.0, 900.0, 950.0, 1000.0, 1050.0, 1100.0, 1150.0]
PASSES  = [False, False, True, True, True, True, True, True]

# ------------------------------------------------------------------------------
# Codes that rise
# ------------------------------------------------------------------------------

def test_rising_delays_count_every_code():
    assert trim.rising_codes(RISING) == 8


def test_two_codes_of_equal_delay_lose_one():
    delays = RISING[:]
    delays[3] = delays[2]
    assert trim.rising_codes(delays) == 7


@pytest.mark.parametrize("code, delay, expected", [
    (3, 890.0, 7),      # falls below the code under it
    (1, 1200.0, 7),     # rises above the code over it, which then falls
])
def test_codes_out_of_order_in_both_directions(code, delay, expected):
    delays = RISING[:]
    delays[code] = delay
    assert trim.rising_codes(delays) == expected


def test_falling_delays_count_only_code_0():
    assert trim.rising_codes(RISING[::-1]) == 1


# ------------------------------------------------------------------------------
# Largest step
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("step, over", [(100.5, True), (99.5, False)])
def test_step_just_past_and_inside_ten_percent(step, over):
    # the reference delay at code 4 is 1000 ps
    delays = [1000.0 - 4 * 20.0 + 20.0 * code for code in range(8)]
    delays[7] = delays[6] + step
    assert delays[4] == 1000.0
    value = trim.step_pct(delays)
    assert value == pytest.approx(step / 10.0)
    assert (value > 10.0) is over


@pytest.mark.parametrize("where", [0, 6])
def test_largest_step_is_found_first_or_last(where):
    delays = [900.0 + 20.0 * code for code in range(8)]
    for code in range(where + 1, 8):
        delays[code] += 60.0
    assert trim.step_pct(delays) == pytest.approx(80.0 / delays[4] * 100.0)


def test_falling_step_counts_by_its_size():
    delays = RISING[:]
    delays[7] = delays[6] - 120.0
    assert trim.step_pct(delays) == pytest.approx(120.0 / 1000.0 * 100.0)


def test_step_needs_eight_delays():
    with pytest.raises(trim.TrimError):
        trim.step_pct(RISING[:7])


# ------------------------------------------------------------------------------
# Chosen code
# ------------------------------------------------------------------------------

def test_least_code_that_met_the_target_is_chosen():
    assert trim.chosen_code(PASSES) == 2


def test_no_code_meeting_the_target_gives_8():
    assert trim.chosen_code([False] * 8) == 8


def test_least_code_is_chosen_when_a_later_one_fails():
    decisions = PASSES[:]
    decisions[4] = False
    assert trim.chosen_code(decisions) == 2


def test_code_0_meeting_the_target_is_chosen():
    assert trim.chosen_code([True] * 8) == 0


@pytest.mark.parametrize("pl, ml", [(120.0, 300.0), (300.0, 120.0)])
def test_reserve_is_the_later_sense_in_either_order(pl, ml):
    assert trim.reserve({"reserve_pl_ps": pl, "reserve_ml_ps": ml}) == 120.0


@pytest.mark.parametrize("low, fits", [(1600.0, True), (1600.1, False), (1599.9, True)])
def test_low_phase_just_past_the_limit_does_not_fit(low, fits):
    assert trim.fits({"low_ps": low}, 1600.0) is fits


# ------------------------------------------------------------------------------
# Reading the bench's output
# ------------------------------------------------------------------------------

def test_figures_from_a_whole_run():
    result = trim.figures(bench_text(RISING, PASSES))
    assert result == {"codes": 8, "step_pct": pytest.approx(5.0), "code": 2,
                      "reserve_ps": 250.0, "se_ps": 850.0, "se_off_ps": 200.0,
                      "low_ps": 1260.0, "low_slack_ps": 340.0, "miss_mv": 210.0,
                      "match_mv": 560.0, "margin_mv": 210.0}


@pytest.mark.parametrize("miss, match", [(150.0, 400.0), (400.0, 150.0)])
def test_margin_is_the_smaller_side_in_either_order(miss, match):
    result = trim.figures(bench_text(RISING, PASSES, miss=miss, match=match))
    assert result["margin_mv"] == 150.0


@pytest.mark.parametrize("where", [0, 7])
def test_least_reserve_over_the_codes_first_or_last(where):
    reserves = [(250.0, 300.0)] * 8
    reserves[where] = (300.0, -10.0)
    assert trim.figures(bench_text(RISING, PASSES, reserves=reserves))["reserve_ps"] == -10.0


def test_figures_at_the_stored_code_follow_it():
    result = trim.figures(bench_text(RISING, PASSES, stored=5))
    assert (result["se_ps"], result["low_ps"]) == (1050.0, 1500.0)
    assert result["low_slack_ps"] == 100.0


@pytest.mark.parametrize("damage", [
    lambda text: text.replace("se_ps_5 = 1050.0\n", ""),
    lambda text: text.replace("pass_0 = 0\n", ""),
    lambda text: text.replace("low_ps_3 = 1380.0\n", ""),
    lambda text: text.replace("reserve_ml_ps_7 = 300.0\n", ""),
    lambda text: text.replace("target_mv = 184.5\n", ""),
    lambda text: text.replace("stored_code = 1\n", ""),
    lambda text: text.replace("low_limit_ps = 1600.0\n", ""),
    lambda text: text.replace("miss_mv = 210.0\n", ""),
    lambda text: text.replace("se_ps_2 = 900.0", "se_ps_2 = 9OO"),
    lambda text: text.replace("low_ps_7 = 1620.0", "low_ps_7 = nan"),
    lambda text: text.replace("se_ps_0 = 800.0", "se_ps_0 = -800.0"),
    lambda text: text.replace("pass_3 = 1", "pass_3 = 0.5"),
    lambda text: text.replace("stored_code = 1", "stored_code = 8"),
    lambda text: text.replace("stored_code = 1", "stored_code = -1"),
    lambda text: text.replace("target_mv = 184.5", "target_mv = 0"),
    lambda text: "",
])
def test_missing_or_garbled_output_fails(damage):
    with pytest.raises(trim.TrimError):
        trim.figures(damage(bench_text(RISING, PASSES)))


# ------------------------------------------------------------------------------
# Post script
# ------------------------------------------------------------------------------

def run_post(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, str(ROOT / "benches" / "trim.py")], cwd=ROOT,
                          env=environment, capture_output=True, text=True, timeout=60)


def test_post_script_on_a_bench_log(tmp_path):
    (tmp_path / "run.log").write_text(CASE.read_text())
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    printed = dict(line.split(" = ") for line in result.stdout.splitlines())
    expected = trim.figures(CASE.read_text())
    assert int(printed["codes"]) == expected["codes"]
    assert float(printed["step_pct"]) == pytest.approx(expected["step_pct"], abs=0.01)
    assert int(printed["code"]) == expected["code"]
    assert float(printed["reserve_ps"]) == pytest.approx(expected["reserve_ps"], abs=0.01)
    assert float(printed["low_slack_ps"]) == pytest.approx(expected["low_slack_ps"], abs=0.01)


def test_post_script_without_a_log_fails(tmp_path):
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "trim:" in result.stderr


def test_post_script_on_a_cut_log_fails(tmp_path):
    text = CASE.read_text()
    (tmp_path / "run.log").write_text(text[: text.index("se_ps_6")])
    result = run_post(tmp_path)
    assert result.returncode != 0
    # the cut takes codes 6 and 7 and the margins after them
    assert re.search(r"(_6|_7|miss_mv|match_mv) is missing", result.stderr)
