# ------------------------------------------------------------------------------
# netlist/sldrv.py
# Search-line driver of one column and the replica line
# ------------------------------------------------------------------------------

from .cam import place, shell, table_keys

CELL     = "sl_drv"
SLR_CELL = "slr_drv"
CELLS    = (CELL, SLR_CELL)

PORTS = {
    CELL:     ("SD", "CLK", "SL", "SLB", "VDD", "VSS"),
    SLR_CELL: ("CLK", "SLR", "VDD", "VSS"),
}
INTERNAL = {
    CELL:     ("CLKB", "M", "Q", "FP", "FN", "KP", "KN", "SLN", "SLBN", "GL", "GB"),
    SLR_CELL: (),
}

# The latch is transparent while CLK is high and holds through the low phase.
# M carries the inverted data and Q the data, so each line's gate takes one
# of them with CLKB.
#   name     type  drain    gate     source   bulk   size
DEVICES = {
    CELL: (
        ("ckp",   "p", "CLKB",  "CLK",   "VDD",   "VDD", "clock_p"),
        ("ckn",   "n", "CLKB",  "CLK",   "VSS",   "VSS", "clock_n"),

        ("fp1",   "p", "FP",    "SD",    "VDD",   "VDD", "latch_p"),
        ("fp0",   "p", "M",     "CLKB",  "FP",    "VDD", "latch_p"),
        ("fn0",   "n", "M",     "CLK",   "FN",    "VSS", "latch_n"),
        ("fn1",   "n", "FN",    "SD",    "VSS",   "VSS", "latch_n"),
        ("qp",    "p", "Q",     "M",     "VDD",   "VDD", "latch_p"),
        ("qn",    "n", "Q",     "M",     "VSS",   "VSS", "latch_n"),
        ("kp1",   "p", "KP",    "Q",     "VDD",   "VDD", "latch_p"),
        ("kp0",   "p", "M",     "CLK",   "KP",    "VDD", "latch_p"),
        ("kn0",   "n", "M",     "CLKB",  "KN",    "VSS", "latch_n"),
        ("kn1",   "n", "KN",    "Q",     "VSS",   "VSS", "latch_n"),

        ("glp0",  "p", "SLN",   "CLKB",  "VDD",   "VDD", "gate_p"),
        ("glp1",  "p", "SLN",   "Q",     "VDD",   "VDD", "gate_p"),
        ("gln0",  "n", "SLN",   "CLKB",  "GL",    "VSS", "gate_n"),
        ("gln1",  "n", "GL",    "Q",     "VSS",   "VSS", "gate_n"),
        ("gbp0",  "p", "SLBN",  "CLKB",  "VDD",   "VDD", "gate_p"),
        ("gbp1",  "p", "SLBN",  "M",     "VDD",   "VDD", "gate_p"),
        ("gbn0",  "n", "SLBN",  "CLKB",  "GB",    "VSS", "gate_n"),
        ("gbn1",  "n", "GB",    "M",     "VSS",   "VSS", "gate_n"),

        ("dlp",   "p", "SL",    "SLN",   "VDD",   "VDD", "drive_p"),
        ("dln",   "n", "SL",    "SLN",   "VSS",   "VSS", "drive_n"),
        ("dbp",   "p", "SLB",   "SLBN",  "VDD",   "VDD", "drive_p"),
        ("dbn",   "n", "SLB",   "SLBN",  "VSS",   "VSS", "drive_n"),
    ),
    SLR_CELL: (
        ("drp",   "p", "SLR",   "CLK",   "VDD",   "VDD", "drive_p"),
        ("drn",   "n", "SLR",   "CLK",   "VSS",   "VSS", "drive_n"),
    ),
}


def size_keys(cell):
    return table_keys(DEVICES[cell])


def build(cell, sizes):
    module = shell(cell, PORTS[cell], INTERNAL[cell])
    place(module, DEVICES[cell], sizes[cell])
    return module
