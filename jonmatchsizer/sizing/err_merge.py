# ------------------------------------------------------------------------------
# sizing/err_merge.py
# PERR latch sizes and the hand model of the merge delay
# ------------------------------------------------------------------------------

import math

from ..kits import sky130
from . import equations, word

SECTION = "err_merge"
LINES   = "perr_merge"
CORNER  = "ss"

LOAD  = 10e-15     # F, the output register's input and its wire
INPUT = 4e-15      # F, the latch input that the refinement put on the NAND4

LEAST  = 0.42      # um
LENGTH = 0.15      # um
CLOCK_LENGTH = 0.50   # um, the CLKB inverter's NMOS
GRID   = 0.01      # um

KEYS = ("latch_n", "latch_p", "hold_n", "hold_p", "out_n", "out_p", "clock_n", "clock_p")


class ErrMergeError(ValueError):
    pass


def _corner(table, name=CORNER):
    data = table.get("device_data") if isinstance(table, dict) else None
    if not isinstance(data, dict) or not isinstance(data.get(name), dict):
        raise ErrMergeError(f"device_data.{name} is missing")
    if name not in sky130.CORNERS:
        raise ErrMergeError(f"no corner {name}")
    try:
        return equations.Corner.from_table(sky130.CORNERS[name].vdd, data[name],
                                           f"device_data.{name}")
    except equations.ModelError as error:
        raise ErrMergeError(str(error)) from None


def _round(width):
    return max(LEAST, round(width / GRID) * GRID)


def _device(width):
    return {"w": round(_round(width), 2), "l": LENGTH}


# ------------------------------------------------------------------------------
# Logical effort
# ------------------------------------------------------------------------------

# Only PERR rising is timed, so both stages are skewed for it: the clocked
# inverter's PMOS stack is half its NMOS stack's strength, and the output
# inverter's NMOS half of the PMOS.
def efforts(corner):
    n, p = corner.nmos, corner.pmos
    ratio = n.idsat / p.idsat
    unit = n.cgate + ratio * p.cgate
    clocked = (2.0 * n.cgate + ratio * p.cgate) / unit
    output = (0.5 * n.cgate + ratio * p.cgate) / unit
    return ratio, clocked, output


def section(table):
    """Latch widths for LOAD from an input of INPUT, by logical effort at ss."""
    corner = _corner(table)
    n, p = corner.nmos, corner.pmos
    ratio, clocked, output = efforts(corner)
    stage = math.sqrt(clocked * output * LOAD / INPUT)

    c_output = output * LOAD / stage
    drive_out = c_output / (0.5 * n.cgate + ratio * p.cgate)
    c_clocked = clocked * c_output / stage
    drive_in = c_clocked / (2.0 * n.cgate + ratio * p.cgate)

    # The feedback only holds the node, and the CLKB inverter drives one
    # clocked gate of each stage. Its NMOS is long, so that CLKB falls late
    # and the input stack's NMOS still conducts for a while after CLK rises.
    # That cut the set-up at ss from 53 to 31 ps on the schematic cell.
    # PERR_IN cannot fall before the precharge, row_pre_on after CLK rises,
    # so the late close takes no wrong value.
    return {
        "latch_n": _device(2.0 * drive_in),
        "latch_p": _device(ratio * drive_in),
        "hold_n":  _device(LEAST),
        "hold_p":  _device(LEAST),
        "out_n":   _device(0.5 * drive_out),
        "out_p":   _device(ratio * drive_out),
        "clock_n": {"w": _device(LEAST)["w"], "l": CLOCK_LENGTH},
        "clock_p": _device(ratio * LEAST),
    }


# ------------------------------------------------------------------------------
# Hand delays
# ------------------------------------------------------------------------------

def _width(table, section_name, key):
    try:
        value = table[section_name][key]["w"]
    except (KeyError, TypeError):
        raise ErrMergeError(f"{section_name}.{key} is missing") from None
    if isinstance(value, bool) or not isinstance(value, (int, float)) or value <= 0:
        raise ErrMergeError(f"{section_name}.{key}.w is not a positive number")
    return value


def c_line(corner, table, rows=word.ERROR_ROWS):
    """Error line: wire, the rows' stacks with the pulling row's inner node,
    the precharge, keeper, feedback inverter and NAND4 input."""
    n, p = corner.nmos, corner.pmos
    match = _width(table, "perr_gate", "match")
    parity = _width(table, "perr_gate", "parity")
    wire = word.WIRE_COLUMN_PER_UM * word.error_wire(rows)
    return wire + rows * n.cdrain * parity / 2.0 \
        + n.cdrain * (match + parity) / 2.0 + p.cdrain * _width(table, "perr_gate", "inner") \
        + p.cdrain * (_width(table, LINES, "precharge") + _width(table, LINES, "keeper")) \
        + n.cgate * (_width(table, LINES, "feedback_n") + _width(table, LINES, "nand_n")) \
        + p.cgate * (_width(table, LINES, "feedback_p") + _width(table, LINES, "nand_p"))


def delays(table, corner_name=CORNER):
    """Hand delays in s: MATCH to the line at VDD/2, the line at VDD/2 to the
    NAND4's output through its PMOS, and on to PERR through both latch stages."""
    corner = _corner(table, corner_name)
    n, p, vdd = corner.nmos, corner.pmos, corner.vdd
    match = _width(table, "perr_gate", "match")
    parity = _width(table, "perr_gate", "parity")
    nand_n = _width(table, LINES, "nand_n")
    nand_p = _width(table, LINES, "nand_p")
    latch_n = _width(table, SECTION, "latch_n")
    latch_p = _width(table, SECTION, "latch_p")
    out_n = _width(table, SECTION, "out_n")
    out_p = _width(table, SECTION, "out_p")
    hold_n = _width(table, SECTION, "hold_n")
    hold_p = _width(table, SECTION, "hold_p")

    c_err = c_line(corner, table)
    current = equations.stack_current(n, match, parity)
    line = c_err * 0.5 * vdd / current
    line_ramp = c_err * vdd / current

    # NAND4 output: four PMOS drains, its top NMOS and the latch input
    c_raw = 4 * p.cdrain * nand_p + n.cdrain * nand_n + n.cgate * latch_n + p.cgate * latch_p
    nand = c_raw * 0.5 * vdd / (p.idsat * nand_p) + 0.5 * line_ramp
    raw_ramp = equations.ramp(corner, c_raw, nand_p)

    # latch node: both stacks' drains and the output inverter's gates
    c_node = n.cdrain * (latch_n + hold_n) + p.cdrain * (latch_p + hold_p) \
        + n.cgate * out_n + p.cgate * out_p
    stack = equations.stack_current(n, latch_n, latch_n)
    clocked = c_node * 0.5 * vdd / stack + 0.5 * raw_ramp
    node_ramp = c_node * vdd / stack

    c_out = LOAD + n.cdrain * out_n + p.cdrain * out_p + n.cgate * hold_n + p.cgate * hold_p
    inverter = c_out * 0.5 * vdd / (p.idsat * out_p) + 0.5 * node_ramp
    return {"line": line, "nand": nand, "latch": clocked + inverter, "input": line + nand,
            "perr": nand + clocked + inverter, "match": line + nand + clocked + inverter}
