# ------------------------------------------------------------------------------
# netlist/errmerge.py
# Error-line merge: precharges, keepers, NAND4 and PERR latch
# ------------------------------------------------------------------------------

from .cam import place, shell, table_keys

CELL    = "err_merge"
LINES   = "perr_merge"
SECTION = "err_merge"

PORTS = ("ERR0", "ERR1", "ERR2", "ERR3", "PCB", "CLK", "PERR", "VDD", "VSS")
INTERNAL = ("ERRB0", "ERRB1", "ERRB2", "ERRB3", "NA", "NB", "NC", "PERR_IN",
            "CLKB", "PERR_B", "IN_P", "IN_N", "HOLD_P", "HOLD_N")

# ------------------------------------------------------------------------------
# Device tables
# ------------------------------------------------------------------------------

#   name     type  drain     gate      source    bulk   size
def line_devices(index):
    line, back = f"ERR{index}", f"ERRB{index}"
    return (
        (f"pre{index}",  "p", line,      "PCB",    "VDD",    "VDD", "precharge"),
        (f"fbn{index}",  "n", back,      line,     "VSS",    "VSS", "feedback_n"),
        (f"fbp{index}",  "p", back,      line,     "VDD",    "VDD", "feedback_p"),
        (f"keep{index}", "p", line,      back,     "VDD",    "VDD", "keeper"),
    )


# ERR0 is nearest the output, as in err_load
MERGE = (
    ("na",     "n", "PERR_IN", "ERR0",   "NA",     "VSS", "nand_n"),
    ("nb",     "n", "NA",      "ERR1",   "NB",     "VSS", "nand_n"),
    ("nc",     "n", "NB",      "ERR2",   "NC",     "VSS", "nand_n"),
    ("nd",     "n", "NC",      "ERR3",   "VSS",    "VSS", "nand_n"),
    ("pa",     "p", "PERR_IN", "ERR0",   "VDD",    "VDD", "nand_p"),
    ("pb",     "p", "PERR_IN", "ERR1",   "VDD",    "VDD", "nand_p"),
    ("pc",     "p", "PERR_IN", "ERR2",   "VDD",    "VDD", "nand_p"),
    ("pd",     "p", "PERR_IN", "ERR3",   "VDD",    "VDD", "nand_p"),
)

# Transparent while CLK is low, holding while CLK is high
LATCH = (
    ("ckp",    "p", "CLKB",    "CLK",    "VDD",    "VDD", "clock_p"),
    ("ckn",    "n", "CLKB",    "CLK",    "VSS",    "VSS", "clock_n"),
    ("lp0",    "p", "IN_P",    "PERR_IN", "VDD",   "VDD", "latch_p"),
    ("lp1",    "p", "PERR_B",  "CLK",    "IN_P",   "VDD", "latch_p"),
    ("ln1",    "n", "PERR_B",  "CLKB",   "IN_N",   "VSS", "latch_n"),
    ("ln0",    "n", "IN_N",    "PERR_IN", "VSS",   "VSS", "latch_n"),
    ("hp0",    "p", "HOLD_P",  "PERR",   "VDD",    "VDD", "hold_p"),
    ("hp1",    "p", "PERR_B",  "CLKB",   "HOLD_P", "VDD", "hold_p"),
    ("hn1",    "n", "PERR_B",  "CLK",    "HOLD_N", "VSS", "hold_n"),
    ("hn0",    "n", "HOLD_N",  "PERR",   "VSS",    "VSS", "hold_n"),
    ("op",     "p", "PERR",    "PERR_B", "VDD",    "VDD", "out_p"),
    ("on",     "n", "PERR",    "PERR_B", "VSS",    "VSS", "out_n"),
)

LINE_DEVICES = tuple(row for index in range(4) for row in line_devices(index)) + MERGE


def size_keys():
    return {LINES: table_keys(LINE_DEVICES),
            SECTION: table_keys(LATCH)}


def build(sizes):
    module = shell(CELL, PORTS, INTERNAL)
    place(module, LINE_DEVICES, sizes[LINES])
    place(module, LATCH, sizes[SECTION])
    return module
