# ------------------------------------------------------------------------------
# test_trim_figures.py
# Trim figures and the trim bench's post script
# ------------------------------------------------------------------------------

import os
import subprocess
import sys
from pathlib import Path

import pytest

from jonmatchsizer.measure import trim

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "tests" / "cases" / "trim_run.txt"


def bench_text(delays, misses, matches=None, target=184.5):
    matches = matches or [500.0] * len(delays)
    lines = ["Note: a line the bench prints", f"target_mv = {target}"]
    for code, (delay, miss, match) in enumerate(zip(delays, misses, matches)):
        lines += [f"se_ps_{code} = {delay}", f"se_first_ps_{code} = {delay + 20}",
                  f"miss_mv_{code} = {miss}", f"match_mv_{code} = {match}"]
    return "\n".join(lines) + "\n"


RISING  = [800.0, 850.0, 900.0, 950.0, 1000.0, 1050.0, 1100.0, 1150.0]
MARGINS = [50.0, 160.0, 270.0, 380.0, 490.0, 600.0, 710.0, 820.0]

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

def test_code_at_the_target_meets_it():
    margins = MARGINS[:]
    margins[2] = 184.5
    assert trim.chosen_code(margins, 184.5) == 2


def test_code_just_under_the_target_does_not():
    margins = MARGINS[:]
    margins[1] = 184.4
    assert trim.chosen_code(margins, 184.5) == 2


def test_no_code_reaching_the_target_gives_8():
    assert trim.chosen_code([m - 1000.0 for m in MARGINS], 184.5) == 8


def test_least_code_is_chosen_when_a_later_one_dips():
    margins = MARGINS[:]
    margins[3] = 100.0
    assert trim.chosen_code(margins, 184.5) == 2


@pytest.mark.parametrize("miss, match", [(150.0, 400.0), (400.0, 150.0)])
def test_margin_is_the_smaller_side_in_either_order(miss, match):
    assert trim.margin({"miss_mv": miss, "match_mv": match}) == 150.0


# ------------------------------------------------------------------------------
# Reading the bench's output
# ------------------------------------------------------------------------------

def test_figures_from_a_whole_run():
    result = trim.figures(bench_text(RISING, MARGINS))
    assert result == {"codes": 8, "step_pct": pytest.approx(5.0), "code": 2}


def test_match_side_under_the_target_moves_the_code():
    matches = [100.0, 100.0, 100.0, 500.0, 500.0, 500.0, 500.0, 500.0]
    assert trim.figures(bench_text(RISING, MARGINS, matches))["code"] == 3


@pytest.mark.parametrize("damage", [
    lambda text: text.replace("se_ps_5 = 1050.0\n", ""),
    lambda text: text.replace("miss_mv_0 = 50.0\n", ""),
    lambda text: text.replace("target_mv = 184.5\n", ""),
    lambda text: text.replace("se_ps_2 = 900.0", "se_ps_2 = 9OO"),
    lambda text: text.replace("match_mv_7 = 500.0", "match_mv_7 = nan"),
    lambda text: text.replace("se_ps_0 = 800.0", "se_ps_0 = -800.0"),
    lambda text: text.replace("target_mv = 184.5", "target_mv = 0"),
    lambda text: "",
])
def test_missing_or_garbled_output_fails(damage):
    with pytest.raises(trim.TrimError):
        trim.figures(damage(bench_text(RISING, MARGINS)))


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


def test_post_script_without_a_log_fails(tmp_path):
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "trim:" in result.stderr


def test_post_script_on_a_cut_log_fails(tmp_path):
    text = CASE.read_text()
    (tmp_path / "run.log").write_text(text[: text.index("se_ps_6")])
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "se_ps_6" in result.stderr or "miss_mv_6" in result.stderr
