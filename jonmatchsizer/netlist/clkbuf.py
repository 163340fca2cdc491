# ------------------------------------------------------------------------------
# netlist/clkbuf.py
# Clock buffer: trunk and one branch per consumer group
# ------------------------------------------------------------------------------

from .cam import place, shell, table_keys

CELL = "clk_buf"

PORTS    = ("CK", "CLK_ROW", "PCB_ROW", "PCB_ERR", "CLK_SL", "CLK_REG", "VDD", "VSS")
INTERNAL = ("CKB", "CKT", "NR", "NG", "NS", "SD", "SLD", "NPR", "NPE")


def _inverter(stage, data_in, data_out):
    return (
        (f"{stage}p", "p", data_out, data_in, "VDD", "VDD", f"{stage}_p"),
        (f"{stage}n", "n", data_out, data_in, "VSS", "VSS", f"{stage}_n"),
    )


# SLD falls last, so it takes the NMOS at the output end of the stack
def _nand(stage, late, early, data_out, inner):
    return (
        (f"{stage}p0", "p", data_out, late,  "VDD", "VDD", f"{stage}_p"),
        (f"{stage}p1", "p", data_out, early, "VDD", "VDD", f"{stage}_p"),
        (f"{stage}n0", "n", data_out, late,  inner, "VSS", f"{stage}_n"),
        (f"{stage}n1", "n", inner,    early, "VSS", "VSS", f"{stage}_n"),
    )


#   name     type  drain    gate     source   bulk   size
DEVICES = (
    _inverter("in",     "CK",      "CKB")
    + _inverter("trunk",  "CKB",     "CKT")
    + _inverter("row_a",  "CKT",     "NR")
    + _inverter("row",    "NR",      "CLK_ROW")
    + _inverter("reg_a",  "CKT",     "NG")
    + _inverter("reg",    "NG",      "CLK_REG")
    + _inverter("sl_a",   "CKT",     "NS")
    + _inverter("sl",     "NS",      "CLK_SL")
    + _inverter("hold_a", "CLK_SL",  "SD")
    + _inverter("hold",   "SD",      "SLD")
    + _nand("pcb_row", "SLD", "CKT", "PCB_ROW", "NPR")
    + _nand("pcb_err", "SLD", "CKT", "PCB_ERR", "NPE")
)


def size_keys():
    return table_keys(DEVICES)


def build(sizes):
    module = shell(CELL, PORTS, INTERNAL)
    place(module, DEVICES, sizes[CELL])
    return module
