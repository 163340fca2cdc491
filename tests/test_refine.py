# ------------------------------------------------------------------------------
# test_refine.py
# Choice of the best candidate and the margin read from decision copies
# ------------------------------------------------------------------------------

import pytest

from jonmatchsizer.sizing import refine, word

VDD = 1.6
TARGET = 0.1


def result(margin, t_low=1.4e-9, t_high=0.6e-9, energy=1.2e-12, parity=170.0):
    return word.WordResult({"parity_ps": parity}, margin, margin, margin, t_low, t_high, energy)


def candidate(margin, energy, t_low=1.4e-9, t_high=0.6e-9, parity=170.0):
    chosen = refine.Candidate(widths=(0.42,) * len(refine.VARIABLES), se_delay=1e-9)
    chosen.word = result(margin, t_low, t_high, energy, parity)
    return refine.judge(chosen, TARGET, high=0.33)


# ------------------------------------------------------------------------------
# Best candidate
# ------------------------------------------------------------------------------

def test_best_takes_the_least_objective_in_both_orders():
    cheap = candidate(0.12, 1.0e-12)
    dear = candidate(0.12, 1.5e-12)
    assert refine.best([cheap, dear]) is cheap
    assert refine.best([dear, cheap]) is cheap


def test_best_passes_over_a_cheaper_candidate_short_of_the_margin():
    short = candidate(0.099, 0.5e-12)
    enough = candidate(0.101, 1.5e-12)
    assert not short.feasible and enough.feasible
    assert refine.best([short, enough]) is enough
    assert refine.best([enough, short]) is enough


def test_best_passes_over_a_candidate_just_over_the_cycle_limit():
    # t_low / (1 - h) just past 2.5 ns
    slow = candidate(0.2, 0.5e-12, t_low=2.5e-9 * 0.67 + 1e-12)
    fast = candidate(0.2, 1.5e-12, t_low=2.5e-9 * 0.67 - 1e-12)
    assert not slow.feasible and fast.feasible
    assert refine.best([slow, fast]) is fast
    assert refine.best([fast, slow]) is fast


def test_best_passes_over_a_candidate_just_over_the_parity_delay():
    # 180 ps: the parity_after_match row's 200 ps less the err_merge wiring
    slow = candidate(0.2, 0.5e-12, parity=180.1)
    fast = candidate(0.2, 1.5e-12, parity=179.9)
    assert not slow.feasible and fast.feasible
    assert refine.best([slow, fast]) is fast
    assert refine.best([fast, slow]) is fast


def test_best_fails_when_nothing_meets_the_target():
    with pytest.raises(refine.RefineError):
        refine.best([candidate(0.05, 1e-12), candidate(0.0, 1e-12)])


def test_penalty_ranks_every_infeasible_candidate_behind_every_feasible_one():
    feasible = candidate(0.2, 5.0e-12, t_low=1.6e-9)
    infeasible = candidate(0.099, 0.1e-12, t_low=0.5e-9)
    assert refine.penalised(feasible, TARGET, 0.33) < refine.penalised(infeasible, TARGET, 0.33)


# ------------------------------------------------------------------------------
# Decision copies
# ------------------------------------------------------------------------------

def figures(miss_decisions, match_decisions):
    values = {"vtrip": 0.87, "miss_ps": 230.0, "latch_ps": 180.0, "parity_ps": 170.0,
              "mlpre_ps": 630.0, "pre_ps": 400.0, "errpre_ps": 500.0, "reset_ml_ps": 560.0,
              "reset_pl_ps": 540.0, "energy_fj": 1200.0}
    for index, (miss, match) in enumerate(zip(miss_decisions, match_decisions)):
        values[f"d_cm{index}"] = miss
        values[f"d_cb{index}"] = match
    return values


def test_copies_give_the_largest_level_that_every_smaller_one_also_passes():
    # row A copies must hold a miss (low), row B copies a match (high)
    low, high = 0.0, VDD
    read = word.result(figures((low, low, high), (high, high, high)), VDD, 1e-9, TARGET)
    assert read.early_miss == pytest.approx(1.0 * TARGET)
    assert read.early_match == pytest.approx(1.5 * TARGET)
    assert read.margin == pytest.approx(1.0 * TARGET)

    read = word.result(figures((low, low, low), (high, low, high)), VDD, 1e-9, TARGET)
    assert read.early_match == pytest.approx(0.5 * TARGET)
    assert read.margin == pytest.approx(0.5 * TARGET)


def final_figures(**decisions):
    values = figures((), ())
    values.update({"cml_ff": 16.0, "miss_mv": 300.0, "match_mv": 480.0,
                   "early_miss_mv": 180.0, "early_match_mv": 490.0,
                   "d_fa": 0.0, "d_fb": VDD, "d_ea": 0.0, "d_eb": VDD})
    values.update(decisions)
    return values


def test_final_margin_is_the_early_one_and_a_wrong_first_decision_is_negative():
    read = word.result(final_figures(), VDD, 1e-9, TARGET, final=True)
    assert (read.miss_side, read.match_side) == pytest.approx((0.300, 0.480))
    assert read.margin == pytest.approx(0.180)

    # the early miss copy latched a match with no offset at all
    read = word.result(final_figures(d_ea=VDD), VDD, 1e-9, TARGET, final=True)
    assert read.early_miss == -1.0 and read.margin == -1.0
    read = word.result(final_figures(d_fb=0.0), VDD, 1e-9, TARGET, final=True)
    assert read.match_side == -1.0 and read.margin == pytest.approx(0.180)

    values = final_figures()
    del values["d_eb"]
    with pytest.raises(word.WordError, match="d_eb"):
        word.result(values, VDD, 1e-9, TARGET, final=True)


# ------------------------------------------------------------------------------
# Clock high share
# ------------------------------------------------------------------------------

def phases(t_high, t_low):
    return word.WordResult({}, 0.2, 0.2, 0.2, t_low, t_high, 1e-12)


def test_balanced_share_takes_the_worst_result_in_both_orders():
    hot = phases(0.90e-9, 1.40e-9)
    cold = phases(1.00e-9, 1.35e-9)
    for results in ([hot, cold], [cold, hot]):
        share, cycle = word.balanced_share(results)
        # cold sets the high phase, hot the low phase: 1.0 / h = 1.4 / (1 - h)
        assert share == pytest.approx(0.42)
        assert cycle == pytest.approx(max(1.00e-9 / 0.42, 1.40e-9 / 0.58))


def test_balanced_cycle_just_past_the_limit_fails_the_candidate():
    over = refine.Candidate(widths=(0.42,) * len(refine.VARIABLES), se_delay=1e-9)
    over.word = result(0.2, t_low=1.5e-9 + 1e-12, t_high=1.0e-9)
    under = refine.Candidate(widths=(0.42,) * len(refine.VARIABLES), se_delay=1e-9)
    under.word = result(0.2, t_low=1.5e-9 - 1e-12, t_high=1.0e-9)
    assert not refine.judge(over, TARGET, high=None).feasible
    assert refine.judge(under, TARGET, high=None).feasible


def test_no_result_to_balance_fails():
    with pytest.raises(word.WordError):
        word.balanced_share([])


def test_a_copy_that_fails_at_the_first_level_gives_no_margin():
    read = word.result(figures((VDD, 0.0, 0.0), (VDD, VDD, VDD)), VDD, 1e-9, TARGET)
    assert read.margin == 0.0


def test_missing_or_garbled_figures_fail():
    values = figures((0.0,) * 3, (VDD,) * 3)
    del values["d_cb2"]
    with pytest.raises(word.WordError, match="d_cb2"):
        word.result(values, VDD, 1e-9, TARGET)
    values = figures((0.0,) * 3, (VDD,) * 3)
    del values["latch_ps"]
    with pytest.raises(word.WordError, match="latch_ps"):
        word.result(values, VDD, 1e-9, TARGET)
    values = figures((0.0,) * 3, (VDD,) * 3)
    values["energy_fj"] = float("nan")
    with pytest.raises(word.WordError):
        word.result(values, VDD, 1e-9, TARGET)


# ------------------------------------------------------------------------------
# Phases from the word deck
# ------------------------------------------------------------------------------

def test_low_phase_adds_the_latch_set_up():
    read = word.result(figures((0.0,) * 3, (VDD,) * 3), VDD, 1.1e-9, TARGET)
    assert read.t_low == pytest.approx(1.1e-9 + 350e-12 + word.LATCH_SETUP)


@pytest.mark.parametrize("name, value", [
    ("mlpre_ps", 700.0), ("errpre_ps", 710.0), ("reset_ml_ps", 720.0), ("reset_pl_ps", 730.0)])
def test_high_phase_is_the_latest_of_the_lines_and_the_sense_resets(name, value):
    values = figures((0.0,) * 3, (VDD,) * 3)
    values[name] = value
    read = word.result(values, VDD, 1.1e-9, TARGET)
    assert read.t_high == pytest.approx(value * 1e-12)


@pytest.mark.parametrize("name", ["reset_ml_ps", "reset_pl_ps"])
def test_a_missing_reset_figure_fails(name):
    values = figures((0.0,) * 3, (VDD,) * 3)
    del values[name]
    with pytest.raises(word.WordError, match=name):
        word.result(values, VDD, 1.1e-9, TARGET)
