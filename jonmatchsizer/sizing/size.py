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
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from .. import kits, sizes, spice, targets
from ..netlist import errload, periphery
from . import clk_buf, devices, drawn, equations, err_merge, par_gen, refine, sl_drv, word

WORDS = (2, 64)
BITS  = (1, 16)

CORNER = "ss"

# Points at which the final sizes are checked besides the sizing corner: the
# other corners, and ss at -40 C, where the precharge is slowest
#   label     corner  temperature
CHECKS = (
    ("tt",      "tt",   None),
    ("ss_cold", "ss",   -40.0),
    ("ff",      "ff",   None),
)

# Phase budgets at ss from the stage counts of the plan
BUDGET_PRE = 0.85e-9 - word.Timing().pre_on    # high phase less the search lines' fall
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
        drawn.check_tools(kit.NAME)
    except (spice.SpiceError, drawn.DrawnError) as error:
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
    devices = {"n": corner.nmos, "p": corner.pmos, "pl": corner.pmos_lvt}
    for _, kind, drain, gate, _, _, key in periphery.SENSE:
        device = devices[kind]
        width = table["ml_sense"][key]["w"]
        if gate not in outside:
            every += device.cgate * width
            steady += device.cgate * width if gate in steady_nets else 0.0
        if drain not in outside:
            every += device.cdrain * width
            steady += device.cdrain * width if drain in steady_nets else 0.0
    return every, steady


def _output_ramp(corner, table, driver, gate):
    """Rise of MATCH or PE: the output inverter's own ramp into the stack's gate,
    plus half of the ramp at its input, which the NAND3 pulls down through
    three NMOS in series."""
    sense = table["ml_sense"]
    p, n = sense[f"{driver}_p"]["w"], sense[f"{driver}_n"]["w"]
    own = equations.ramp(corner, corner.nmos.cgate * gate + corner.pmos.cdrain * p
                         + corner.nmos.cdrain * n, p)
    nand = sense["nand_n"]["w"]
    load = corner.pmos.cgate * p + corner.nmos.cgate * n + corner.nmos.cdrain * nand \
        + corner.pmos.cdrain * (2 * sense["logic_p"]["w"] + sense["clock_p"]["w"])
    # three in series, the two-high ratio scaled by 2/3
    current = corner.nmos.idsat * nand * corner.nmos.stack * 2.0 / 3.0
    return own + 0.5 * load * corner.vdd / current


def hand_figures(corner, table, bits, words, error_rows=word.ERROR_ROWS):
    """Hand figures of the word deck's rows at one corner, SI units."""
    cells = bits + 1
    # the row's ML wire, spread over its cells
    line = (_width(table, "cam_bit", "compare_bit"), _width(table, "cam_bit", "compare_search"),
            _width(table, "ml_pre", "ml"), _width(table, "ml_sense", "sense_p"),
            word.WIRE_ML_PER_CELL + word.WIRE_ML_PERIPHERY / cells)
    trip = equations.v_trip(corner, _width(table, "ml_sense", "sense_p"))

    # the line's load over each swing that a figure covers
    c_full = equations.c_ml(corner, cells, *line)
    c_top = equations.c_ml(corner, cells, *line, low=trip)
    c_rise = equations.c_ml(corner, cells, *line, high=0.95 * corner.vdd)
    t_pre = equations.t_pre(corner, c_rise, _width(table, "ml_pre", "ml"))
    t_miss = equations.t_miss(corner, c_top, trip, _width(table, "cam_bit", "compare_bit"),
                              _width(table, "cam_bit", "compare_search"),
                              ramp=word.Timing().sl_edge)

    load = word.loads(corner, table, bits=bits, rows=words, error_rows=error_rows)
    # error line: its wire, the stack drains of every row on it, its precharge, the
    # keeper's inverter and the NAND4 input, and the precharged inner node of the row in error
    nand_n = _width(table, "perr_merge", "nand_n")
    nand_p = _width(table, "perr_merge", "nand_p")
    # perr_gate's two fingers of each device share the line's drain and the two
    # inner nodes
    match = _width(table, "perr_gate", "match")
    parity = _width(table, "perr_gate", "parity")
    c_err = load.c_err_wire + load.c_err_rows \
        + 3 * corner.nmos.cdrain * parity / 2.0 \
        + corner.pmos.cdrain * _width(table, "perr_merge", "precharge") \
        + corner.pmos.cdrain * _width(table, "perr_merge", "keeper") \
        + corner.nmos.cgate * (_width(table, "perr_merge", "feedback_n") + nand_n) \
        + corner.pmos.cgate * (_width(table, "perr_merge", "feedback_p") + nand_p) \
        + corner.nmos.cdrain * (match + parity) / 2.0 \
        + corner.pmos.cdrain * _width(table, "perr_gate", "inner")
    # MATCH and PE: each sense's output inverter drives its gate of the stack,
    # and the later of the two ramps starts the discharge
    match_ramp = max(_output_ramp(corner, table, "out", match),
                     _output_ramp(corner, table, "miss", parity))
    t_err = equations.t_err(corner, c_err, match, _width(table, "perr_gate", "parity"),
                            nand_p,
                            load.c_perr + corner.nmos.cdrain * nand_n
                            + 4 * corner.pmos.cdrain * nand_p, match_ramp=match_ramp)

    # lines that the deck's cycle charges from the supply
    c_pl = equations.c_ml(corner, 1, _width(table, "cam_bit", "compare_bit"),
                          _width(table, "cam_bit", "compare_search"),
                          _width(table, "ml_pre", "pl"), _width(table, "ml_sense", "sense_p"),
                          word.WIRE_PL_ROW)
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
    width = round(_solve(error_fits, 0.84, 4.65), 2)
    start["perr_gate"]["match"]["w"] = width
    start["perr_gate"]["parity"]["w"] = width

    # SE waits for the line to pass the trip point by the target, and for the
    # sense and its latch to follow, taken as two fan-out-of-4 delays
    hand = hand_figures(corner, start, bits, words)
    swing = corner.vdd - hand["v_trip"]
    timing = word.Timing()
    lag = 2 * 5 * equations.tau(corner)
    se_delay = timing.sl_delay + hand["t_miss"] * (swing + target) / swing + lag
    # the target must hold with SE one trim step early
    return start, se_delay / (1.0 - word.TRIM_STEP)


# ------------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------------

def after_miss(result, vdd):
    """What goes wrong in the word deck's second search, in which row A matches
    straight after its miss, or an empty string."""
    figures = result.figures
    wrong = []
    if figures.get("match2_v", 0.0) < 0.5 * vdd:
        wrong.append("MATCH of the match after a miss stays low")
    if figures.get("held2_v", 0.0) < 0.5 * vdd:
        wrong.append("MATCH_H of the match after a miss reads a miss")
    if figures.get("pe2_v", vdd) > 0.5 * vdd:
        wrong.append("PE rises in the match after a miss")
    return ", ".join(wrong)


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
    # the error-line load is not a drawn cell, so the netlist writer is the
    # first to read its section; the hand start needs it before
    for device in errload.size_keys():
        if device not in table.get(errload.SECTION, {}):
            raise SizeError(f"{sizes.shown(path)}: {errload.SECTION}.{device} is missing")
    # the sizing corner's target, from the sigma of the trim bench's Monte
    # Carlo run there; every corner's sigma must name its run
    sigma = targets.sigmas(table, kit.NAME, sizes.shown(path))[CORNER]
    targets.codes(table, kit.NAME, sizes.shown(path))
    workers = workers or os.cpu_count() or 1
    folder = sizes.ROOT / "build" / kit.NAME / "size"

    # device data at every corner
    progress(f"device data at {', '.join(kit.CORNERS)}")
    data = devices.device_data(kit.NAME, workers=workers, folder=folder / "devices")
    corners = {name: equations.Corner.from_table(kit.CORNERS[name].vdd, data[name], name)
               for name in kit.CORNERS}
    corner = corners[CORNER]

    # hand model
    target = sigma.target_mv * 1e-3
    start, se_delay = hand_start(corner, table, bits, words, target)
    progress(f"hand start at {CORNER}: SE {se_delay * 1e9:.3f} ns after CLK falls, "
             f"margin target {target * 1e3:.1f} mV")

    # refinement
    evaluator = refine.Evaluator(kit.NAME, CORNER, start, corner, folder / "refine", target,
                                 None, budget=0, progress=progress, bits=bits,
                                 words=words)
    # the hand start, and the sizes that the file holds now
    starts = [_vector(start, se_delay)]
    if "clock" in table:
        starts.append(_vector(table, table["clock"]["se_delay_ns"] * 1e-9))
    chosen = refine.refine(evaluator, starts, workers, seed=seed,
                           generations=generations, population=population)
    final = refine.apply(start, chosen.widths)
    progress("final run of the chosen sizes, offsets bisected")
    checked = refine.final_run(kit.NAME, CORNER, corner, final, chosen.se_delay, target,
                               folder / "final", bits=bits, words=words)
    if checked.margin < target:
        raise refine.RefineError(
            f"the chosen sizes give {checked.margin * 1e3:.1f} mV with SE one trim step early "
            f"in the final run, under the {target * 1e3:.1f} mV target")
    if checked.figures["parity_ps"] * 1e-12 > refine.PARITY_LIMIT:
        raise refine.RefineError(
            f"the chosen sizes give {checked.figures['parity_ps']:.1f} ps from MATCH to PERR "
            f"in the final run, over {refine.PARITY_LIMIT * 1e12:.0f} ps")

    # the other corners and the cold ss crossing, then the high share over all four
    progress(f"final sizes at {', '.join(label for label, _, _ in CHECKS)}")

    def check(point):
        label, name, temp = point
        return refine.final_run(kit.NAME, name, corners[name], final, chosen.se_delay, target,
                                folder / f"check_{label}", bits=bits, words=words, temp=temp)
    with ThreadPoolExecutor(max_workers=min(workers, len(CHECKS))) as pool:
        others = dict(zip((label for label, _, _ in CHECKS), pool.map(check, CHECKS)))
    points = {CORNER: checked, **others}
    corner_of = {CORNER: CORNER, **{label: name for label, name, _ in CHECKS}}
    failures = []
    for label, result in points.items():
        missed = after_miss(result, kit.CORNERS[corner_of[label]].vdd)
        if missed:
            failures.append(f"{label}: {missed}")
        if label in (CORNER, "ss_cold") and result.figures["parity_ps"] * 1e-12 > refine.PARITY_LIMIT:
            failures.append(f"{label}: MATCH to PERR {result.figures['parity_ps']:.1f} ps, "
                            f"over {refine.PARITY_LIMIT * 1e12:.0f} ps")
    if failures:
        raise refine.RefineError("the chosen sizes fail at " + "; ".join(failures))
    high, cycle = word.balanced_share(list(points.values()))
    if cycle > refine.CYCLE_LIMIT:
        raise refine.RefineError(
            f"the chosen sizes need a cycle of {cycle * 1e9:.3f} ns at the best high share "
            f"{high:.2f}, over {refine.CYCLE_LIMIT * 1e9:.1f} ns")
    for label, result in points.items():
        parity = result.figures["parity_ps"]
        over = [f"MATCH to PERR {parity:.1f} ps"] if parity * 1e-12 > refine.PARITY_LIMIT else []
        if word.cycle(result, high) > refine.CYCLE_LIMIT:
            over.append(f"cycle {word.cycle(result, high) * 1e9:.3f} ns")
        progress(f"  {label:8} t_low {result.t_low * 1e9:.3f} ns  t_high "
                 f"{result.t_high * 1e9:.3f} ns  MATCH to PERR {parity:.1f} ps  margin "
                 f"{result.miss_side * 1e3:.1f}/{result.match_side * 1e3:.1f} mV"
                 + (f"  over the limit: {', '.join(over)}" if over else ""))
    progress(f"high share {high:.2f}, cycle {cycle * 1e9:.3f} ns")

    hand = hand_figures(corner, final, bits, words)
    measured = ngspice_figures(checked)
    output = copy.deepcopy(final)
    output["note"] = (f"Generated by `jonmatchsizer size --kit {kit.NAME} --words {words} "
                      f"--bits {bits} --valid --parity --generations {generations} "
                      f"--population {population}`. Run the command again to change it. "
                      f"`jonmatchsizer trim` writes each corner's code in trim, and "
                      f"margin.corners holds each corner's sigma with the Monte Carlo run "
                      f"that measured it.")
    output["clock"] = {"high_share": high,
                       "se_delay_ns": round(chosen.se_delay * 1e9, 3)}
    output["margin"] = {
        "corners": table["margin"]["corners"],
        "miss_side_mv": round(checked.miss_side * 1e3, 1),
        "match_side_mv": round(checked.match_side * 1e3, 1),
        "early_miss_side_mv": round(checked.early_miss * 1e3, 1),
        "early_match_side_mv": round(checked.early_match * 1e3, 1),
    }
    output["trim"] = table["trim"]
    output["figures"] = {
        "corner": CORNER,
        "hand": _rounded(hand),
        "ngspice": _rounded(measured),
        "t_low_ns": round(checked.t_low * 1e9, 3),
        "t_high_ns": round(checked.t_high * 1e9, 3),
        "cycle_ns": round(word.cycle(checked, high) * 1e9, 3),
    }
    output["checks"] = {
        label: {"t_low_ns": round(result.t_low * 1e9, 3),
                "t_high_ns": round(result.t_high * 1e9, 3),
                "cycle_ns": round(word.cycle(result, high) * 1e9, 3),
                "parity_ps": round(result.figures["parity_ps"], 1),
                "miss_side_mv": round(result.miss_side * 1e3, 1),
                "match_side_mv": round(result.match_side * 1e3, 1),
                "early_miss_side_mv": round(result.early_miss * 1e3, 1)}
        for label, result in points.items()
    }
    output["refinement"] = {"evaluations": len(evaluator.candidates), "seed": seed,
                            "generations": generations, "population": population}
    output["device_data"] = data

    # the periphery sized by logical effort from the chosen widths and the device data
    # sl_drv comes first, because the hold stages of clk_buf are sized from its line fall
    output[sl_drv.SECTION] = sl_drv.section(output)
    output[sl_drv.SLR_SECTION] = sl_drv.slr_section(output)
    output[clk_buf.SECTION] = clk_buf.section(output)
    output[err_merge.SECTION] = err_merge.section(output)
    output[par_gen.SECTION] = par_gen.section(output)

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
