# ------------------------------------------------------------------------------
# clk_buf.py
# Clock buffer branch loads and stage sizes
# ------------------------------------------------------------------------------

import math

from .. import kits
from ..netlist import errload, periphery, segen
from . import sl_drv, word

SECTION = "clk_buf"
CORNER  = "ss"
FANOUT  = 4.0
LENGTH  = 0.15
W_MIN   = 0.42
W_MAX   = 20.0
GRID    = 0.01

ROWS     = word.ROWS
COLUMNS  = word.BITS + 2
SENSES   = 2 * ROWS
ERROR_LINES = 4

# Run of each branch's wire in um. The row branches climb the sense column
# past every row from the corner, two pitches of it inside the periphery, the
# search-line branch crosses the columns under row 0, and the error and
# register branches reach err_merge between rows 7 and 8.
RUNS = {
    "CLK_ROW": ("column", (ROWS + 2) * word.ROW_PITCH),
    "PCB_ROW": ("column", (ROWS + 2) * word.ROW_PITCH),
    "PCB_ERR": ("column", (ROWS // 2 + 2) * word.ROW_PITCH),
    "CLK_SL":  ("row",    (COLUMNS + 2) * word.CELL_WIDTH),
    "CLK_REG": ("column", (ROWS // 2 + 2) * word.ROW_PITCH),
}

# sl_drv and ctrl are not sized yet, so each of their clocked inputs is taken
# as the least logic pair of ml_sense until they are drawn: one per search
# line and SLR, and one per input latch (SRCH, WE, SD, WA, WD, WPINV) and
# output register bit (HIT, MA, PERR) with the PERR latch.
SEARCH_GATES   = 2 * COLUMNS + 1
REGISTER_GATES = (1 + 1 + 8 + 4 + 8 + 1) + (1 + 4 + 1) + 1

# Stages of each branch, from the shared trunk (input, trunk) on. The PCB
# branches are NAND2 of the trunk and the search-line clock delayed by the two
# hold stages, so PCB rises with the trunk as CLK falls and falls only once
# the search lines have fallen after CLK rises.
BRANCHES = {
    "CLK_ROW": ("row_a", "row"),
    "CLK_REG": ("reg_a", "reg"),
    "CLK_SL":  ("sl_a", "sl"),
    "PCB_ROW": ("pcb_row",),
    "PCB_ERR": ("pcb_err",),
}
INVERTERS = ("in", "trunk", "row_a", "row", "reg_a", "reg", "sl_a", "sl", "hold_a", "hold")
NANDS     = ("pcb_row", "pcb_err")
NAND_EFFORT = 4.0 / 3.0

# PCB_ROW must fall HOLD_MARGIN after the search lines. The hand target adds
# HAND_ALLOWANCE because the sl_drv hand delay reads 23 ps under its
# extraction at ss, against 8 ps for the hold chain.
HOLD_MARGIN    = 60e-12
HAND_ALLOWANCE = 30e-12

KEYS = tuple(f"{stage}_{kind}" for stage in INVERTERS + NANDS for kind in ("n", "p"))


class ClockError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Device data
# ------------------------------------------------------------------------------

def _gate_caps(table, corner=CORNER):
    data = table.get("device_data", {}).get(corner) if isinstance(table, dict) else None
    if not isinstance(data, dict):
        raise ClockError(f"device_data.{corner} is missing")
    caps = {}
    for kind, name in (("n", "nfet"), ("p", "pfet"), ("pl", "pfet_lvt")):
        value = data.get(name, {}).get("cgate_ff_per_um") if isinstance(data.get(name), dict) else None
        if isinstance(value, bool) or not isinstance(value, (int, float)) \
                or not math.isfinite(value) or value <= 0:
            raise ClockError(f"device_data.{corner}.{name}.cgate_ff_per_um is missing or not positive")
        caps[kind] = value
    return caps


def _ratio(table, corner=CORNER):
    data = table["device_data"][corner]
    try:
        ratio = data["nfet"]["idsat_ua_per_um"] / data["pfet"]["idsat_ua_per_um"]
    except (KeyError, TypeError, ZeroDivisionError):
        raise ClockError(f"device_data.{corner} lacks idsat_ua_per_um") from None
    if not math.isfinite(ratio) or ratio <= 0:
        raise ClockError(f"device_data.{corner}: idsat_ua_per_um must be positive")
    return ratio


def _width(table, section, key):
    try:
        value = table[section][key]["w"]
    except (KeyError, TypeError):
        raise ClockError(f"{section}.{key}.w is missing") from None
    if isinstance(value, bool) or not isinstance(value, (int, float)) or value <= 0:
        raise ClockError(f"{section}.{key}.w is not a positive number")
    return value


def _gates_on(table, devices, section, nets, caps):
    """Gate capacitance in fF that a device table puts on the named nets."""
    total = 0.0
    for name, kind, drain, gate, source, bulk, size in devices:
        if gate in nets:
            part = section[size] if isinstance(section, dict) else section
            total += caps[kind] * _width(table, part, size)
    return total


# ------------------------------------------------------------------------------
# Loads
# ------------------------------------------------------------------------------

def loads(table, corner=CORNER):
    """Device and wire load of each branch in fF, at the corner's gate capacitance."""
    caps = _gate_caps(table, corner)
    least = caps["n"] * _width(table, "ml_sense", "logic_n") \
        + caps["p"] * _width(table, "ml_sense", "logic_p")
    driver_section = {key: "ml_sense" for key in segen.FRONT_KEYS}
    driver_section.update({key: segen.DRIVER for key in segen.KEYS})

    sense   = _gates_on(table, periphery.SENSE, "ml_sense", ("CLK",), caps)
    row_pcb = _gates_on(table, periphery.PRECHARGE, "ml_pre", ("PCB",), caps) \
        + _gates_on(table, periphery.ERROR_GATE, "perr_gate", ("PCB",), caps)
    gen_clk = _gates_on(table, segen.DEVICES, driver_section, ("CLK",), caps)
    gen_pcb = _gates_on(table, segen.DEVICES, driver_section, ("PCB",), caps) \
        + _gates_on(table, periphery.PRECHARGE, "ml_pre", ("PCB",), caps)
    err_pcb = _gates_on(table, errload.DEVICES, errload.SECTION, ("PCB",), caps)

    devices = {
        "CLK_ROW": SENSES * sense + gen_clk,
        "PCB_ROW": ROWS * row_pcb + gen_pcb,
        "PCB_ERR": ERROR_LINES * err_pcb,
        "CLK_SL":  SEARCH_GATES * least,
        "CLK_REG": REGISTER_GATES * least,
    }
    density = {"column": word.WIRE_COLUMN_PER_UM * 1e15, "row": word.WIRE_ROW_PER_UM * 1e15}
    return {branch: devices[branch] + density[RUNS[branch][0]] * RUNS[branch][1]
            for branch in BRANCHES}


# ------------------------------------------------------------------------------
# Stage sizes
# ------------------------------------------------------------------------------

def _grid(value):
    return round(min(max(value, W_MIN), W_MAX) / GRID) * GRID


def _inverter(load, caps, ratio, effort=FANOUT):
    """NMOS and PMOS widths of an inverter that drives load fF at the stage effort."""
    per_um = caps["n"] + ratio * caps["p"]
    wn = load / effort / per_um
    return _grid(wn), _grid(ratio * wn)


def _nand(load, caps, ratio, effort=FANOUT):
    # NMOS doubled for the stack, so each input's drive matches the inverter's
    per_um = 2.0 * caps["n"] + ratio * caps["p"]
    wn = NAND_EFFORT * load / effort / per_um
    return _grid(2.0 * wn), _grid(ratio * wn)


def input_cap(widths, caps, stage):
    return caps["n"] * widths[stage][0] + caps["p"] * widths[stage][1]


def _vdd(table, corner):
    try:
        return kits.load(table["kit"]).CORNERS[corner].vdd
    except (KeyError, TypeError, kits.KitError):
        raise ClockError(f"no supply for corner {corner} of the table's kit") from None


def _hold(widths, caps, ratio, unit, own, load, target):
    """Size hold_a and hold so that CLK_SL rising to PCB_ROW falling takes target s."""
    # The delay is taken in hold_a at the least width, driving a hold stage
    # above its optimum, so the slow edge stays on SD and SLD reaches the
    # NAND2 gates at a fan-out under 4.
    widths["hold_a"] = (_grid(W_MIN), _grid(ratio * W_MIN))
    first = input_cap(widths, caps, "hold_a")
    nands = sum(input_cap(widths, caps, nand) for nand in NANDS)
    effort = (target - _nand_fall(widths, caps, unit, own, load)) / unit - 2.0 * own

    # hold / first + nands / hold = effort, larger root
    reach = (effort * first) ** 2 - 4.0 * nands * first
    if effort <= 0 or reach < 0:
        raise ClockError(f"hold target of {target * 1e12:.1f} ps is shorter than the hold stages reach")
    wn = (effort * first + math.sqrt(reach)) / 2.0 / (caps["n"] + ratio * caps["p"])
    if wn > W_MAX:
        raise ClockError(f"hold target of {target * 1e12:.1f} ps needs another inverter pair")
    widths["hold"] = (_grid(wn), _grid(ratio * wn))


def stages(table, corner=CORNER):
    """Widths (n, p) of every stage, from each branch's load back to CK."""
    caps = _gate_caps(table, corner)
    ratio = _ratio(table, corner)
    load = loads(table, corner)
    widths = {}

    for branch, (first, last) in (("CLK_ROW", ("row_a", "row")), ("CLK_REG", ("reg_a", "reg"))):
        widths[last] = _inverter(load[branch], caps, ratio)
        widths[first] = _inverter(input_cap(widths, caps, last), caps, ratio)
    for branch in NANDS:
        widths[branch] = _nand(load[branch.upper()], caps, ratio)

    # hold stages, for the search lines' hand fall plus the margin
    vdd = _vdd(table, corner)
    unit = tau(table, vdd, corner)
    own = parasitic(table, corner)
    line = _line_fall(table, vdd, corner)
    _hold(widths, caps, ratio, unit, own, load["PCB_ROW"], line + HOLD_MARGIN + HAND_ALLOWANCE)

    # the hold stages and their NAND inputs hang on CLK_SL
    widths["sl"] = _inverter(load["CLK_SL"] + input_cap(widths, caps, "hold_a"), caps, ratio)
    widths["sl_a"] = _inverter(input_cap(widths, caps, "sl"), caps, ratio)

    trunk = sum(input_cap(widths, caps, stage) for stage in ("row_a", "reg_a", "sl_a") + NANDS)
    widths["trunk"] = _inverter(trunk, caps, ratio)
    widths["in"] = _inverter(input_cap(widths, caps, "trunk"), caps, ratio)
    return widths


def section(table):
    widths = stages(table)
    result = {}
    for stage in INVERTERS + NANDS:
        wn, wp = widths[stage]
        result[f"{stage}_n"] = {"w": round(wn, 2), "l": LENGTH}
        result[f"{stage}_p"] = {"w": round(wp, 2), "l": LENGTH}
    return result


# ------------------------------------------------------------------------------
# Hand delay
# ------------------------------------------------------------------------------

# A stage's delay is tau (p + h), tau = C_gate VDD / (2 I) of a unit inverter.
# I is half the saturation current, because the 40 ps input ramp and the slow
# edges inside the chain keep the device below saturation for about half the
# swing. p is the drain over the gate capacitance from the device data.
EFFECTIVE_CURRENT = 0.5


def tau(table, vdd, corner=CORNER):
    data = table["device_data"][corner]
    caps = _gate_caps(table, corner)
    ratio = _ratio(table, corner)
    current = EFFECTIVE_CURRENT * data["nfet"]["idsat_ua_per_um"] * 1e-6
    capacitance = (caps["n"] + ratio * caps["p"]) * 1e-15
    return capacitance * vdd / (2.0 * current)


def parasitic(table, corner=CORNER):
    data = table["device_data"][corner]
    caps = _gate_caps(table, corner)
    ratio = _ratio(table, corner)
    try:
        drain = data["nfet"]["cdrain_ff_per_um"] + ratio * data["pfet"]["cdrain_ff_per_um"]
    except (KeyError, TypeError):
        raise ClockError(f"device_data.{corner} lacks cdrain_ff_per_um") from None
    return drain / (caps["n"] + ratio * caps["p"])


def insertion(table, vdd, branch, corner=CORNER):
    """Logical-effort delay in s from CK to a CLK branch's output."""
    if branch not in ("CLK_ROW", "CLK_REG", "CLK_SL"):
        raise ClockError(f"no hand delay for {branch}")
    caps = _gate_caps(table, corner)
    widths = {}
    for stage in INVERTERS + NANDS:
        widths[stage] = (_width(table, SECTION, f"{stage}_n"), _width(table, SECTION, f"{stage}_p"))
    load = loads(table, corner)
    first, last = BRANCHES[branch]
    branch_load = load[branch] + (input_cap(widths, caps, "hold_a") if branch == "CLK_SL" else 0.0)
    trunk = sum(input_cap(widths, caps, stage) for stage in ("row_a", "reg_a", "sl_a") + NANDS)
    chain = (("in", input_cap(widths, caps, "trunk")), ("trunk", trunk),
             (first, input_cap(widths, caps, last)), (last, branch_load))
    unit = tau(table, vdd, corner)
    own = parasitic(table, corner)
    return sum(unit * (own + out / input_cap(widths, caps, stage)) for stage, out in chain)


def _line_fall(table, vdd, corner):
    try:
        return sl_drv.line_delay(table, vdd, corner)
    except sl_drv.DriverError as error:
        raise ClockError(str(error)) from None


# A NAND2 with its NMOS doubled pulls down as an inverter of half that width
def _nand_fall(widths, caps, unit, own, load):
    drive = caps["n"] * widths["pcb_row"][0] / 2.0 + caps["p"] * widths["pcb_row"][1]
    return unit * (2.0 * own + load / drive)


def _pcb_fall(widths, caps, unit, own, load):
    nands = sum(input_cap(widths, caps, nand) for nand in NANDS)
    return unit * (own + input_cap(widths, caps, "hold") / input_cap(widths, caps, "hold_a")) \
        + unit * (own + nands / input_cap(widths, caps, "hold")) \
        + _nand_fall(widths, caps, unit, own, load)


def pcb_fall(table, vdd, corner=CORNER):
    """Logical-effort delay in s from CLK_SL rising to PCB_ROW falling."""
    caps = _gate_caps(table, corner)
    widths = {stage: (_width(table, SECTION, f"{stage}_n"), _width(table, SECTION, f"{stage}_p"))
              for stage in ("hold_a", "hold") + NANDS}
    return _pcb_fall(widths, caps, tau(table, vdd, corner), parasitic(table, corner),
                     loads(table, corner)["PCB_ROW"])


def hold_margin(table, vdd, corner=CORNER):
    """Hand time in s from the search lines falling to PCB_ROW falling."""
    return pcb_fall(table, vdd, corner) - _line_fall(table, vdd, corner)


def check_hold(table, vdd, corner=CORNER):
    margin = hold_margin(table, vdd, corner)
    if margin < HOLD_MARGIN:
        raise ClockError(f"PCB_ROW falls {margin * 1e12:.1f} ps after the search lines, "
                         f"under the {HOLD_MARGIN * 1e12:.0f} ps margin")
    return margin


def longest(table, vdd, corner=CORNER):
    """CLK branch with the longest hand insertion delay, and that delay in s."""
    delays = {branch: insertion(table, vdd, branch, corner) for branch in ("CLK_ROW", "CLK_REG", "CLK_SL")}
    branch = max(delays, key=delays.get)
    return branch, delays[branch]
