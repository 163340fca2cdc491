# ------------------------------------------------------------------------------
# netlist/periphery.py
# Row precharge, sense and parity error cells
# ------------------------------------------------------------------------------

from .cam import place, shell, table_keys

CELLS = ("ml_pre", "perr_gate", "ml_sense")

PORTS = {
    "ml_pre":    ("PCB", "ML", "PL", "VDD"),
    "perr_gate": ("ERR", "MATCH", "PE", "PCB", "VDD", "VSS"),
    "ml_sense":  ("LINE", "SE", "CLK", "OUT", "OUT_H", "MISS", "VDD", "VSS"),
}

INTERNAL = {
    "ml_pre":    (),
    "perr_gate": ("NE",),
    "ml_sense":  ("X", "SPX", "XR", "SEB", "CLKB", "Y", "YB", "Z", "ZB", "OUTB",
                  "MKP", "MKN", "SFP", "SFN", "SKP", "SKN",
                  "NA1", "NA2", "MISSB", "NM1", "NM2"),
}

# ------------------------------------------------------------------------------
# Device tables
# ------------------------------------------------------------------------------

#   name     type  drain    gate     source   bulk   size
PRECHARGE = (
    ("pre_ml", "p", "ML",    "PCB",   "VDD",   "VDD", "ml"),
    ("pre_pl", "p", "PL",    "PCB",   "VDD",   "VDD", "pl"),
)

# PE at the line side and MATCH at VSS, because PE arrives last. The inner
# node is precharged with the line, because a matching row leaves it low, and
# several such rows whose parity then fails in a later search would share it
# down below the NAND4's threshold.
ERROR_GATE = (
    ("ep",     "n", "ERR",   "PE",    "NE",    "VSS", "parity"),
    ("em",     "n", "NE",    "MATCH", "VSS",   "VSS", "match"),
    ("epre",   "p", "NE",    "PCB",   "VDD",   "VDD", "inner"),
)

SENSE = (
    # Line sense. X is reset low while CLK is high and SE is low, and the
    # low-threshold PMOS charges it while the line is low and SE is low. Nothing
    # pulls X down during the evaluation, because a ratioed inverter has both
    # devices barely on near its trip point at ss and lags the line by 200 ps.
    # X is the master's storage node, so the decision is the line at SE.
    ("sp",     "pl", "SPX",  "LINE",  "VDD",   "VDD", "sense_p"),
    ("sep",    "pl", "X",    "SE",    "SPX",   "VDD", "pass_p"),
    ("xr1",    "n", "X",     "CLK",   "XR",    "VSS", "reset_n"),
    ("xr0",    "n", "XR",    "SEB",   "VSS",   "VSS", "reset_n"),

    # Local clock inverters
    ("sebp",   "p", "SEB",   "SE",    "VDD",   "VDD", "logic_p"),
    ("sebn",   "n", "SEB",   "SE",    "VSS",   "VSS", "logic_n"),
    ("clkbp",  "p", "CLKB",  "CLK",   "VDD",   "VDD", "clock_p"),
    ("clkbn",  "n", "CLKB",  "CLK",   "VSS",   "VSS", "clock_n"),

    # Master: Y follows X inverted, and the keeper closes the loop while SE is high
    ("yp",     "p", "Y",     "X",     "VDD",   "VDD", "logic_p"),
    ("yn",     "n", "Y",     "X",     "VSS",   "VSS", "logic_n"),
    ("mkp0",   "p", "MKP",   "Y",     "VDD",   "VDD", "logic_p"),
    ("mkp1",   "p", "X",     "SEB",   "MKP",   "VDD", "logic_p"),
    ("mkn1",   "n", "X",     "SE",    "MKN",   "VSS", "logic_n"),
    ("mkn0",   "n", "MKN",   "Y",     "VSS",   "VSS", "logic_n"),
    ("ybp",    "p", "YB",    "Y",     "VDD",   "VDD", "logic_p"),
    ("ybn",    "n", "YB",    "Y",     "VSS",   "VSS", "logic_n"),

    # Slave, transparent while SE is high
    ("sfp0",   "p", "SFP",   "YB",    "VDD",   "VDD", "logic_p"),
    ("sfp1",   "p", "Z",     "SEB",   "SFP",   "VDD", "logic_p"),
    ("sfn1",   "n", "Z",     "SE",    "SFN",   "VSS", "logic_n"),
    ("sfn0",   "n", "SFN",   "YB",    "VSS",   "VSS", "logic_n"),

    # Slave keeper
    ("zbp",    "p", "ZB",    "Z",     "VDD",   "VDD", "logic_p"),
    ("zbn",    "n", "ZB",    "Z",     "VSS",   "VSS", "logic_n"),
    ("skp0",   "p", "SKP",   "ZB",    "VDD",   "VDD", "logic_p"),
    ("skp1",   "p", "Z",     "SE",    "SKP",   "VDD", "logic_p"),
    ("skn1",   "n", "Z",     "SEB",   "SKN",   "VSS", "logic_n"),
    ("skn0",   "n", "SKN",   "ZB",    "VSS",   "VSS", "logic_n"),

    # Held output
    ("ohp",    "p", "OUT_H", "ZB",    "VDD",   "VDD", "drive_p"),
    ("ohn",    "n", "OUT_H", "ZB",    "VSS",   "VSS", "drive_n"),

    # Return-to-zero output. SE arrives last, so it is placed at the output
    # end of the NAND stack, whose three NMOS in series get a width of their own.
    ("nap0",   "p", "OUTB",  "SE",    "VDD",   "VDD", "logic_p"),
    ("nap1",   "p", "OUTB",  "CLKB",  "VDD",   "VDD", "clock_p"),
    ("nap2",   "p", "OUTB",  "Y",     "VDD",   "VDD", "logic_p"),
    ("nan0",   "n", "OUTB",  "SE",    "NA1",   "VSS", "nand_n"),
    ("nan1",   "n", "NA1",   "CLKB",  "NA2",   "VSS", "nand_n"),
    ("nan2",   "n", "NA2",   "Y",     "VSS",   "VSS", "nand_n"),
    ("outp",   "p", "OUT",   "OUTB",  "VDD",   "VDD", "out_p"),
    ("outn",   "n", "OUT",   "OUTB",  "VSS",   "VSS", "out_n"),

    # Return-to-zero miss output, which the parity line uses as PE
    ("nmp0",   "p", "MISSB", "SE",    "VDD",   "VDD", "logic_p"),
    ("nmp1",   "p", "MISSB", "CLKB",  "VDD",   "VDD", "clock_p"),
    ("nmp2",   "p", "MISSB", "YB",    "VDD",   "VDD", "logic_p"),
    ("nmn0",   "n", "MISSB", "SE",    "NM1",   "VSS", "nand_n"),
    ("nmn1",   "n", "NM1",   "CLKB",  "NM2",   "VSS", "nand_n"),
    ("nmn2",   "n", "NM2",   "YB",    "VSS",   "VSS", "nand_n"),
    ("missp",  "p", "MISS",  "MISSB", "VDD",   "VDD", "miss_p"),
    ("missn",  "n", "MISS",  "MISSB", "VSS",   "VSS", "miss_n"),
)

DEVICES = {
    "ml_pre":    PRECHARGE,
    "perr_gate": ERROR_GATE,
    "ml_sense":  SENSE,
}

# ------------------------------------------------------------------------------
# Generator
# ------------------------------------------------------------------------------

def size_keys(cell):
    return table_keys(DEVICES[cell])


def build(cell, sizes):
    module = shell(cell, PORTS[cell], INTERNAL[cell])

    place(module, DEVICES[cell], sizes[cell])
    return module
