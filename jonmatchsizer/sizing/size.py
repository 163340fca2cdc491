# ------------------------------------------------------------------------------
# size.py
# The size command: hand model, then ngspice refinement
# ------------------------------------------------------------------------------

import copy
import json
import math
import os
import shutil
import time
from pathlib import Path

from .. import kits, sizes, spice
from ..netlist import periphery
from . import devices, equations, refine, word

WORDS = (2, 64)
BITS  = (1, 16)

MARGIN_FLOOR = 0.060          # V, the specification's margin
SIGMA_START  = 0.015          # V, Pelgrom estimate of the sense threshold, until a study
HIGH_SHARE   = 0.33
CORNER       = "ss"

# Phase budgets at ss from the stage counts of the plan
BUDGET_PRE = 0.70e-9 - word.Timing().sl_off
BUDGET_ERR = 0.18e-9


class SizeError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Arguments
# ------------------------------------------------------------------------------

def check_arguments(kit_name, words, bits, valid, parity):
    kit = kits.load(kit_name)
    if not WORDS[0] <= words <= WORDS[1]:
        raise SizeError(f"--words {words} is outside {WORDS[0]} to {WORDS[1]}")
    if not BITS[0] <= bits <= BITS[1]:
        raise SizeError(f"--bits {bits} is outside {BITS[0]} to {BITS[1]}")
    if not (valid and parity):
        raise SizeError("the word always holds a valid and a parity cell: give --valid --parity")
    if shutil.which("ngspice") is None:
        raise SizeError("ngspice is not on the path")
    try:
        spice.header(kit.NAME, CORNER)
    except spice.SpiceError as error:
        raise SizeError(str(error)) from None
    return kit


# ------------------------------------------------------------------------------
# Hand model
# ------------------------------------------------------------------------------

def _width(table, section, device):
    return table[section][device]["w"]


def sense_loads(corner, table):
    """Internal capacitance of one ml_sense: every net, and the nets that switch each
    cycle on a line that holds its level (the clock inverters and the output stage)."""
    outside = {"LINE", "SE", "CLK", "VDD", "VSS"}
    steady_nets = {"SEB", "CLKB", "OUTB", "OUT", "MISSB", "MISS"}
    every = steady = 0.0
    for _, kind, drain, gate, _, _, key in periphery.SENSE:
        device = corner.nmos if kind == "n" else corner.pmos
        width = table["ml_sense"][key]["w"]
        if gate not in outside:
            every += device.cgate * width
            steady += device.cgate * width if gate in steady_nets else 0.0
        if drain not in outside:
            every += device.cdrain * width
            steady += device.cdrain * width if drain in steady_nets else 0.0
    return every, steady


def hand_figures(corner, table, bits, words):
    """Hand figures of the word deck's rows at one corner, SI units."""
    cells = bits + 1
    line = (_width(table, "cam_bit", "compare_bit"), _width(table, "cam_bit", "compare_search"),
            _width(table, "ml_pre", "ml"), _width(table, "ml_sense", "sense_p"),
            _width(table, "ml_sense", "sense_n"), word.WIRE_ML_PER_CELL)
    trip = equations.v_trip(corner, _width(table, "ml_sense", "sense_p"),
                            _width(table, "ml_sense", "sense_n"))

    # the line's load over each swing that a figure covers
    c_full = equations.c_ml(corner, cells, *line)
    c_top = equations.c_ml(corner, cells, *line, low=trip)
    c_rise = equations.c_ml(corner, cells, *line, high=0.95 * corner.vdd)
    t_pre = equations.t_pre(corner, c_rise, _width(table, "ml_pre", "ml"))
    t_miss = equations.t_miss(corner, c_top, trip, _width(table, "cam_bit", "compare_bit"),
                              _width(table, "cam_bit", "compare_search"),
                              ramp=word.Timing().sl_edge)

    load = word.loads(corner, table, bits=bits, rows=words)
    # error line: the simulated rows' stack drains, its precharge, the keeper's
    # inverter and the NAND2 input, and the precharged inner node of the row in error
    nand_n = _width(table, "perr_merge", "nand_n")
    nand_p = _width(table, "perr_merge", "nand_p")
    c_err = load.c_err_rows + 3 * corner.nmos.cdrain * _width(table, "perr_gate", "match") \
        + corner.pmos.cdrain * _width(table, "perr_merge", "precharge") \
        + corner.pmos.cdrain * _width(table, "perr_merge", "keeper") \
        + corner.nmos.cgate * (0.42 + nand_n) + corner.pmos.cgate * (0.42 + nand_p) \
        + corner.nmos.cdrain * (_width(table, "perr_gate", "match")
                                + _width(table, "perr_gate", "parity")) \
        + corner.pmos.cdrain * _width(table, "perr_gate", "inner")
    # MATCH: the sense's output inverter drives the stack's gate
    match = _width(table, "perr_gate", "match")
    c_match = corner.nmos.cgate * match \
        + corner.pmos.cdrain * _width(table, "ml_sense", "drive_p") \
        + corner.nmos.cdrain * _width(table, "ml_sense", "drive_n")
    match_ramp = equations.ramp(corner, c_match, _width(table, "ml_sense", "drive_p"))
    t_err = equations.t_err(corner, c_err, match, _width(table, "perr_gate", "parity"),
                            (nand_n, nand_p),
                            load.c_perr + corner.nmos.cdrain * nand_n
                            + 2 * corner.pmos.cdrain * nand_p, match_ramp=match_ramp)

    # lines that the deck's cycle charges from the supply
    c_pl = equations.c_ml(corner, 1, _width(table, "cam_bit", "compare_bit"),
                          _width(table, "cam_bit", "compare_search"),
                          _width(table, "ml_pre", "pl"), _width(table, "ml_sense", "sense_p"),
                          _width(table, "ml_sense", "sense_n"), word.WIRE_ML_PER_CELL)
    search = _width(table, "cam_bit", "compare_search")
    c_sl = load.c_sl + word.SIMULATED * corner.nmos.cgate * search
    # rows A and C discharge ML, rows A and B discharge PL; a sense whose line
    # falls switches every net once, one whose line holds switches its clocked nets
    every, steady = sense_loads(corner, table)
    switched = [c_full, c_full, c_pl, c_pl, c_err] + [c_sl] * (bits + 2) + [every] * 4 + [steady] * 2
    energy = equations.energy(corner, switched)
    return {"c_ml": c_top, "v_trip": trip, "t_pre": t_pre, "t_miss": t_miss,
            "t_err": t_err, "energy": energy}


def ngspice_figures(result):
    figures = result.figures
    return {"c_ml": figures["cml_ff"] * 1e-15, "v_trip": figures["vtrip"],
            "t_pre": figures["pre_ps"] * 1e-12, "t_miss": figures["miss_ps"] * 1e-12,
            "t_err": figures["parity_ps"] * 1e-12, "energy": result.energy}


def _solve(function, low, high, steps=40):
    """Least width in [low, high] for which function(width) holds, by bisection."""
    if not function(high):
        return high
    if function(low):
        return low
    for _ in range(steps):
        middle = 0.5 * (low + high)
        if function(middle):
            high = middle
        else:
            low = middle
    return high


def hand_start(corner, table, bits, words, target):
    """Starting widths from the phase budgets, and the SE delay that the margin needs."""
    start = copy.deepcopy(table)

    def precharge_fits(width):
        start["ml_pre"]["ml"]["w"] = width
        return hand_figures(corner, start, bits, words)["t_pre"] <= BUDGET_PRE
    start["ml_pre"]["ml"]["w"] = round(_solve(precharge_fits, 0.42, 3.0), 2)

    def error_fits(width):
        start["perr_gate"]["match"]["w"] = width
        start["perr_gate"]["parity"]["w"] = width
        return hand_figures(corner, start, bits, words)["t_err"] <= BUDGET_ERR
    width = round(_solve(error_fits, 0.42, 2.0), 2)
    start["perr_gate"]["match"]["w"] = width
    start["perr_gate"]["parity"]["w"] = width

    # SE waits for the line to pass the trip point by the target, and for the
    # sense inverter and latch to follow, taken as two fan-out-of-4 delays
    hand = hand_figures(corner, start, bits, words)
    swing = corner.vdd - hand["v_trip"]
    timing = word.Timing()
    lag = 2 * 5 * equations.tau(corner)
    se_delay = timing.sl_delay + hand["t_miss"] * (swing + target) / swing + lag
    return start, se_delay


# ------------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------------

def _vector(table, se_delay):
    values = [table[section][names[0]]["w"] for section, names, _, _ in refine.VARIABLES]
    bounded = [min(max(value, low), high)
               for value, (_, _, low, high) in zip(values, refine.VARIABLES)]
    return bounded + [min(max(se_delay, refine.SE_BOUNDS[0]), refine.SE_BOUNDS[1])]


def run(kit_name, words, bits, valid, parity, out=None, workers=None, seed=1,
        generations=3, population=8, progress=print):
    started = time.monotonic()
    kit = check_arguments(kit_name, words, bits, valid, parity)
    path = Path(out) if out else sizes.default_path(kit.NAME)
    sizes.load(kit.NAME, path)
    table = json.loads(path.read_text())
    # the error-line periphery is not a netlist cell, so the netlist writer
    # does not check its section; the testbench needs it
    for device in ("precharge", "keeper", "nand_n", "nand_p"):
        if device not in table.get("perr_merge", {}):
            raise SizeError(f"{sizes.shown(path)}: perr_merge.{device} is missing")
    workers = workers or os.cpu_count() or 1
    folder = sizes.ROOT / "build" / kit.NAME / "size"

    # device data at every corner
    progress(f"device data at {', '.join(kit.CORNERS)}")
    data = devices.device_data(kit.NAME, workers=workers, folder=folder / "devices")
    corners = {name: equations.Corner.from_table(kit.CORNERS[name].vdd, data[name], name)
               for name in kit.CORNERS}
    corner = corners[CORNER]

    # hand model
    margin = table.get("margin", {})
    sigma = margin.get("sigma_mv", SIGMA_START * 1e3) * 1e-3
    target = MARGIN_FLOOR + 3.0 * sigma
    start, se_delay = hand_start(corner, table, bits, words, target)
    progress(f"hand start at {CORNER}: SE {se_delay * 1e9:.3f} ns after CLK falls, "
             f"margin target {target * 1e3:.1f} mV")

    # refinement
    evaluator = refine.Evaluator(kit.NAME, CORNER, start, corner, folder / "refine", target,
                                 HIGH_SHARE, budget=0, progress=progress, bits=bits,
                                 words=words)
    chosen = refine.refine(evaluator, _vector(start, se_delay), workers, seed=seed,
                           generations=generations, population=population)
    final = refine.apply(start, chosen.widths)
    progress("final run of the chosen sizes, offsets bisected")
    checked = refine.final_run(kit.NAME, CORNER, corner, final, chosen.se_delay, target,
                               folder / "final", bits=bits, words=words)
    if checked.margin < target:
        raise refine.RefineError(
            f"the chosen sizes give {checked.margin * 1e3:.1f} mV in the final run, "
            f"under the {target * 1e3:.1f} mV target")
    if checked.figures["parity_ps"] * 1e-12 > refine.PARITY_LIMIT:
        raise refine.RefineError(
            f"the chosen sizes give {checked.figures['parity_ps']:.1f} ps from MATCH to PERR "
            f"in the final run, over {refine.PARITY_LIMIT * 1e12:.0f} ps")

    hand = hand_figures(corner, final, bits, words)
    measured = ngspice_figures(checked)
    output = copy.deepcopy(final)
    output["note"] = (f"Generated by `jonmatchsizer size --kit {kit.NAME} --words {words} "
                      f"--bits {bits} --valid --parity`. Run the command again to change it.")
    output["clock"] = {"high_share": HIGH_SHARE,
                       "se_delay_ns": round(chosen.se_delay * 1e9, 3)}
    output["margin"] = {
        "target_mv": round(target * 1e3, 1),
        "sigma_mv": round(sigma * 1e3, 1),
        "sigma_source": margin.get("sigma_source",
                                   "Pelgrom estimate of the sense threshold, no study yet"),
        "miss_side_mv": round(checked.miss_side * 1e3, 1),
        "match_side_mv": round(checked.match_side * 1e3, 1),
    }
    output["figures"] = {
        "corner": CORNER,
        "hand": _rounded(hand),
        "ngspice": _rounded(measured),
        "t_low_ns": round(checked.t_low * 1e9, 3),
        "t_high_ns": round(checked.t_high * 1e9, 3),
        "cycle_ns": round(word.cycle(checked, HIGH_SHARE) * 1e9, 3),
    }
    output["refinement"] = {"evaluations": len(evaluator.candidates), "seed": seed,
                            "generations": generations, "population": population}
    output["device_data"] = data

    # written last, through a checked temporary file, so a failed run leaves the old one
    temporary = path.with_suffix(".json.new")
    temporary.write_text(json.dumps(output, indent=2) + "\n")
    try:
        sizes.load(kit.NAME, temporary)
    except sizes.SizesError:
        temporary.unlink()
        raise
    temporary.replace(path)

    progress(table_text(hand, measured))
    progress(f"wrote {sizes.shown(path)} in {time.monotonic() - started:.0f} s")
    return output


UNITS = {"c_ml": (1e-15, "fF"), "v_trip": (1.0, "V"), "t_pre": (1e-12, "ps"),
         "t_miss": (1e-12, "ps"), "t_err": (1e-12, "ps"), "energy": (1e-15, "fJ")}


def _rounded(figures):
    return {name: round(value / UNITS[name][0], 3) for name, value in figures.items()}


def table_text(hand, measured):
    lines = [f"{'quantity':10} {'hand':>10} {'ngspice':>10} {'unit':>5} {'ratio':>7}"]
    for name, (scale, unit) in UNITS.items():
        ratio = hand[name] / measured[name] if measured[name] else math.inf
        lines.append(f"{name:10} {hand[name] / scale:10.3f} {measured[name] / scale:10.3f} "
                     f"{unit:>5} {ratio:7.3f}")
    return "\n".join(lines)
