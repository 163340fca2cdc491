# ------------------------------------------------------------------------------
# netlist/errload.py
# Testbench loads: error-line periphery and trip reference
# ------------------------------------------------------------------------------

import sky130_hdl21 as sky

from .cam import PRIMITIVES, place, shell, table_keys

CELL = "err_load"
SECTION = "perr_merge"

# The sense's trip point is taken against two NMOS of the least width in
# series, both on, from X to VSS: the reset stack that the sense first had.
TRIP = "trip_ref"
TRIP_WIDTH = 0.42
TRIP_LENGTH = 0.15

PORTS    = ("ERR", "PCB", "PERR", "VDD", "VSS")
INTERNAL = ("ERRB", "NA", "NB", "NC")

# The line's share of err_merge: its precharge, the keeper with its feedback
# inverter, and one input of the merging NAND4, whose other three lines stay
# precharged. The testbenches load their error line with it until err_merge
# is drawn.
#
#   name     type  drain    gate     source   bulk   size
DEVICES = (
    ("pre",    "p", "ERR",   "PCB",   "VDD",   "VDD", "precharge"),
    ("fbn",    "n", "ERRB",  "ERR",   "VSS",   "VSS", "feedback_n"),
    ("fbp",    "p", "ERRB",  "ERR",   "VDD",   "VDD", "feedback_p"),
    ("keep",   "p", "ERR",   "ERRB",  "VDD",   "VDD", "keeper"),
    ("na",     "n", "PERR",  "ERR",   "NA",    "VSS", "nand_n"),
    ("nb",     "n", "NA",    "VDD",   "NB",    "VSS", "nand_n"),
    ("nc",     "n", "NB",    "VDD",   "NC",    "VSS", "nand_n"),
    ("nd",     "n", "NC",    "VDD",   "VSS",   "VSS", "nand_n"),
    ("pa",     "p", "PERR",  "ERR",   "VDD",   "VDD", "nand_p"),
    ("pb",     "p", "PERR",  "VDD",   "VDD",   "VDD", "nand_p"),
    ("pc",     "p", "PERR",  "VDD",   "VDD",   "VDD", "nand_p"),
    ("pd",     "p", "PERR",  "VDD",   "VDD",   "VDD", "nand_p"),
)


def size_keys():
    return table_keys(DEVICES)


def build(sizes):
    module = shell(CELL, PORTS, INTERNAL)
    place(module, DEVICES, sizes[SECTION])
    return module


def build_trip():
    module = shell(TRIP, ("X", "VDD", "VSS"), ("N",))
    params = sky.Sky130MosParams(w=TRIP_WIDTH, l=TRIP_LENGTH)
    for name, drain, source in (("top", module.X, module.N), ("bottom", module.N, module.VSS)):
        module.add(PRIMITIVES["n"](params)(d=drain, g=module.VDD, s=source, b=module.VSS),
                   name=name)
    return module
