# ------------------------------------------------------------------------------
# par_gen.py
# Parity tree load, stage sizes and hand delay
# ------------------------------------------------------------------------------

import math

from . import clk_buf, word

SECTION = "par_gen"
CORNER  = "ss"
FANOUT  = 4.0
LENGTH  = 0.15
W_MIN   = 0.42
W_MAX   = 20.0
GRID    = 0.01

# Output load: the parity column's search-data latch in sl_drv, taken as two
# gates of 0.84 um PMOS and 0.42 um NMOS until sl_drv is drawn, and the wire
# across ten column pitches under row 0.
LATCH_GATES = 2
LATCH_P     = 0.84
LATCH_N     = 0.42
WIRE_PITCHES = 10

# Each level of the tree is an AOI22 and an inverter, so every node comes in
# both polarities. The select level is the SRCH mux of each bit, then three
# XOR levels. The last XOR's inverter is the output driver, and its inversion
# is the valid bit's 1.
LEVELS = ("mux", "xor1", "xor2", "xor3")
STAGES = ("select",) + tuple(f"{level}_{part}" for level in LEVELS for part in ("aoi", "inv"))
KEYS   = tuple(f"{stage}_{kind}" for stage in STAGES for kind in ("n", "p"))

# An AOI22 input sees twice the NMOS and PMOS of a unit inverter of the same
# drive, and its output carries four times the drain of one.
AOI_EFFORT    = 2.0
AOI_PARASITIC = 4.0
BITS          = 8


class ParityError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Device data
# ------------------------------------------------------------------------------

def _caps(table, corner=CORNER):
    try:
        return clk_buf._gate_caps(table, corner)
    except clk_buf.ClockError as error:
        raise ParityError(str(error)) from None


def _ratio(table, corner=CORNER):
    try:
        return clk_buf._ratio(table, corner)
    except clk_buf.ClockError as error:
        raise ParityError(str(error)) from None


def load(table, corner=CORNER):
    """Load on the parity output in fF."""
    caps = _caps(table, corner)
    gates = LATCH_GATES * (LATCH_P * caps["p"] + LATCH_N * caps["n"])
    wire = WIRE_PITCHES * word.CELL_WIDTH * word.WIRE_ROW_PER_UM * 1e15
    return gates + wire


# ------------------------------------------------------------------------------
# Stage sizes
# ------------------------------------------------------------------------------

def _grid(value):
    return round(min(max(value, W_MIN), W_MAX) / GRID) * GRID


def _stage(load_ff, caps, ratio, effort):
    """NMOS and PMOS widths of a stage of the logical effort that drives load_ff."""
    # An AOI22's series pair has the NMOS of this width, and an input sees one
    # NMOS and one PMOS of it, as an inverter's input does.
    wn = _grid(effort * load_ff / FANOUT / (caps["n"] + ratio * caps["p"]))
    return wn, _grid(ratio * wn)


def input_cap(widths, caps, stage):
    wn, wp = widths[stage]
    return caps["n"] * wn + caps["p"] * wp


def stages(table, corner=CORNER):
    """Widths (n, p) of every stage, from the output load back to the inputs."""
    caps = _caps(table, corner)
    ratio = _ratio(table, corner)
    widths = {}

    # Within a level the AOI22 drives the next level's input and its own
    # inverter, and the inverter the next level's other input.
    onward = load(table, corner)
    for level in reversed(LEVELS):
        inverter = f"{level}_inv"
        aoi = f"{level}_aoi"
        widths[inverter] = _stage(onward, caps, ratio, 1.0)
        own = input_cap(widths, caps, inverter)
        aoi_load = own if level == LEVELS[-1] else onward + own
        widths[aoi] = _stage(aoi_load, caps, ratio, AOI_EFFORT)
        onward = input_cap(widths, caps, aoi)

    # SRCHB reaches one input of every bit's mux
    widths["select"] = _stage(BITS * input_cap(widths, caps, "mux_aoi"), caps, ratio, 1.0)
    return widths


def section(table):
    widths = stages(table)
    result = {}
    for stage in STAGES:
        wn, wp = widths[stage]
        result[f"{stage}_n"] = {"w": round(wn, 2), "l": LENGTH}
        result[f"{stage}_p"] = {"w": round(wp, 2), "l": LENGTH}
    return result


# ------------------------------------------------------------------------------
# Hand delay
# ------------------------------------------------------------------------------

def _width(table, key):
    try:
        value = table[SECTION][key]["w"]
    except (KeyError, TypeError):
        raise ParityError(f"{SECTION}.{key}.w is missing") from None
    if isinstance(value, bool) or not isinstance(value, (int, float)) \
            or not math.isfinite(value) or value <= 0:
        raise ParityError(f"{SECTION}.{key}.w is not a positive number")
    return value


def committed(table):
    return {stage: (_width(table, f"{stage}_n"), _width(table, f"{stage}_p")) for stage in STAGES}


def path(table, corner=CORNER, start="SD"):
    """Stages of the longest path from SD or SRCH to P, each with its load in fF."""
    if start not in ("SD", "SRCH"):
        raise ParityError(f"no path from {start}")
    caps = _caps(table, corner)
    widths = committed(table)
    out = load(table, corner)
    chain = []
    for index, level in enumerate(LEVELS):
        aoi, inverter = f"{level}_aoi", f"{level}_inv"
        if index + 1 < len(LEVELS):
            onward = input_cap(widths, caps, f"{LEVELS[index + 1]}_aoi")
            chain.append((aoi, onward + input_cap(widths, caps, inverter)))
            chain.append((inverter, onward))
        else:
            chain.append((aoi, input_cap(widths, caps, inverter)))
            chain.append((inverter, out))
    if start == "SRCH":
        chain.insert(0, ("select", BITS * input_cap(widths, caps, "mux_aoi")))
    return widths, caps, chain


def delay(table, vdd, corner=CORNER, start="SD"):
    """Logical-effort delay in s from SD or SRCH to P."""
    widths, caps, chain = path(table, corner, start)
    try:
        unit = clk_buf.tau(table, vdd, corner)
        own = clk_buf.parasitic(table, corner)
    except clk_buf.ClockError as error:
        raise ParityError(str(error)) from None
    total = 0.0
    for stage, out in chain:
        if stage.endswith("_aoi"):
            total += unit * (AOI_PARASITIC * own + AOI_EFFORT * out / input_cap(widths, caps, stage))
        else:
            total += unit * (own + out / input_cap(widths, caps, stage))
    return total

