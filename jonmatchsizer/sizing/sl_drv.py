# ------------------------------------------------------------------------------
# sl_drv.py
# Search-line driver loads, stage sizes and hand delay
# ------------------------------------------------------------------------------

import math

from . import clk_buf, word

SECTION     = "sl_drv"
SLR_SECTION = "slr_drv"
CORNER      = "ss"
FANOUT      = 4.0
LENGTH      = 0.15
W_MIN       = 0.42
NAND_EFFORT = 4.0 / 3.0

ROWS = word.ROWS

# The replica line runs from under row 0 past every row to se_gen, one pitch
# beyond row 15.
SLR_PITCHES = ROWS + 1

KEYS     = ("clock_n", "clock_p", "latch_n", "latch_p", "gate_n", "gate_p", "drive_n", "drive_p")
SLR_KEYS = ("drive_n", "drive_p")


class DriverError(ValueError):
    pass


def _compare_width(table):
    try:
        value = table["cam_bit"]["compare_search"]["w"]
    except (KeyError, TypeError):
        raise DriverError("cam_bit.compare_search.w is missing") from None
    if isinstance(value, bool) or not isinstance(value, (int, float)) \
            or not math.isfinite(value) or value <= 0:
        raise DriverError("cam_bit.compare_search.w is not a positive number")
    return value


def _caps(table, corner):
    try:
        return clk_buf._gate_caps(table, corner), clk_buf._ratio(table, corner)
    except clk_buf.ClockError as error:
        raise DriverError(str(error)) from None


# ------------------------------------------------------------------------------
# Loads
# ------------------------------------------------------------------------------

def line_load(table, corner=CORNER):
    """SL or SLB load in fF: 16 compare gates and the column wire."""
    caps, _ = _caps(table, corner)
    return ROWS * (caps["n"] * _compare_width(table) + word.WIRE_SL_PER_CELL * 1e15)


def slr_load(table, corner=CORNER):
    """SLR load in fF: the replica's compare gate and its wire."""
    caps, _ = _caps(table, corner)
    return caps["n"] * _compare_width(table) + SLR_PITCHES * word.WIRE_SL_PER_CELL * 1e15


# ------------------------------------------------------------------------------
# Stage sizes
# ------------------------------------------------------------------------------

def _grid(value):
    return round(max(value, W_MIN) / clk_buf.GRID) * clk_buf.GRID


def _pair(widths, caps, stage):
    return caps["n"] * widths[stage][0] + caps["p"] * widths[stage][1]


def _nand_input(widths, caps):
    return caps["n"] * widths["gate"][0] + caps["p"] * widths["gate"][1]


def clock_load(widths, caps):
    """CLKB load in fF: both gates, the forward PMOS and the feedback NMOS of the latch."""
    return 2.0 * _nand_input(widths, caps) + caps["p"] * widths["latch"][1] \
        + caps["n"] * widths["latch"][0]


def stages(table, corner=CORNER):
    """Widths (n, p) of every stage, from the line load back to CLK."""
    caps, ratio = _caps(table, corner)
    inverter = caps["n"] + ratio * caps["p"]
    widths = {"latch": (_grid(W_MIN), _grid(ratio * W_MIN))}

    wn = line_load(table, corner) / FANOUT / inverter
    widths["drive"] = (_grid(wn), _grid(ratio * wn))

    # NMOS doubled for the stack
    wn = NAND_EFFORT * _pair(widths, caps, "drive") / FANOUT / (2.0 * caps["n"] + ratio * caps["p"])
    widths["gate"] = (_grid(2.0 * wn), _grid(ratio * wn))

    wn = clock_load(widths, caps) / FANOUT / inverter
    widths["clock"] = (_grid(wn), _grid(ratio * wn))
    return widths


def slr_stage(table, corner=CORNER):
    caps, ratio = _caps(table, corner)
    wn = slr_load(table, corner) / FANOUT / (caps["n"] + ratio * caps["p"])
    return _grid(wn), _grid(ratio * wn)


def _entries(pairs):
    result = {}
    for stage, (wn, wp) in pairs.items():
        result[f"{stage}_n"] = {"w": round(wn, 2), "l": LENGTH}
        result[f"{stage}_p"] = {"w": round(wp, 2), "l": LENGTH}
    return result


def section(table):
    widths = stages(table)
    return _entries({stage: widths[stage] for stage in ("clock", "latch", "gate", "drive")})


def slr_section(table):
    return _entries({"drive": slr_stage(table)})


# ------------------------------------------------------------------------------
# Hand delay
# ------------------------------------------------------------------------------

def _width(table, section_name, key):
    try:
        value = table[section_name][key]["w"]
    except (KeyError, TypeError):
        raise DriverError(f"{section_name}.{key}.w is missing") from None
    if isinstance(value, bool) or not isinstance(value, (int, float)) \
            or not math.isfinite(value) or value <= 0:
        raise DriverError(f"{section_name}.{key}.w is not a positive number")
    return value


def _stored(table, section_name, names):
    return {stage: (_width(table, section_name, f"{stage}_n"), _width(table, section_name, f"{stage}_p"))
            for stage in names}


# Each stage is tau (p + C_out / C_drive), with C_drive the input of the
# inverter that has the stage's pull-down and pull-up, so a NAND2 with its
# NMOS doubled drives as an inverter of half its NMOS width. The drain
# capacitance of the driver is in its p.
def _stage(unit, own, caps, n_drive, p_drive, load):
    return unit * (own + load / (caps["n"] * n_drive + caps["p"] * p_drive))


def line_delay(table, vdd, corner=CORNER):
    """Logical-effort delay in s from CLK to SL or SLB, on either edge."""
    caps, _ = _caps(table, corner)
    widths = _stored(table, SECTION, ("clock", "latch", "gate", "drive"))
    try:
        unit = clk_buf.tau(table, vdd, corner)
        own = clk_buf.parasitic(table, corner)
    except clk_buf.ClockError as error:
        raise DriverError(str(error)) from None
    return (_stage(unit, own, caps, *widths["clock"], clock_load(widths, caps))
            + _stage(unit, 2.0 * own, caps, widths["gate"][0] / 2.0, widths["gate"][1],
                     _pair(widths, caps, "drive"))
            + _stage(unit, own, caps, *widths["drive"], line_load(table, corner)))


def slr_delay(table, vdd, corner=CORNER):
    """Logical-effort delay in s from CLK falling to SLR rising."""
    caps, _ = _caps(table, corner)
    widths = _stored(table, SLR_SECTION, ("drive",))
    try:
        unit = clk_buf.tau(table, vdd, corner)
        own = clk_buf.parasitic(table, corner)
    except clk_buf.ClockError as error:
        raise DriverError(str(error)) from None
    return _stage(unit, own, caps, *widths["drive"], slr_load(table, corner))
