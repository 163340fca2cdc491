# ------------------------------------------------------------------------------
# netlist/segen.py
# Sense-enable generator: replica row, trim loads, replica sense and SE driver
# ------------------------------------------------------------------------------

import hdl21 as h

from . import cam, periphery, word

DRIVER = "se_drv"
CELL   = "se_gen"
CELLS  = (DRIVER, CELL)

# TRIM bit k switches 2^k load units onto the replica line
TRIM_BITS = 3
UNITS = tuple(bit for bit in range(TRIM_BITS) for _ in range(2 ** bit))

DRIVER_PORTS = ("LINE", "CLK", "PCB", "TRIM0", "TRIM1", "TRIM2", "SE", "VDD", "VSS")
PORTS        = ("SLR", "CLK", "PCB", "TRIM0", "TRIM1", "TRIM2", "SE", "VDD", "VSS")

# The replica search line drives one compare device, so its gate sits on the
# clock buffer's output and it is taken to rise with the buffer, 0.21 ns after
# CLK falls at ss, where a data line needs its clocked gate and driver as well
# (0.42 ns). The testbenches hold it, like the data lines, at its ss delay.
SLR_DELAY = 0.21e-9

# Offset bisection of the trim bench, on the row bench's span
TRIM_STEPS = 9

# Parallel parts of the SE driver's PMOS, each under the kit's width bound
DRIVE_PARTS = 4

# Sizes of the replica sense front, which copies the row sense's
FRONT_KEYS = ("sense_p", "pass_p", "reset_n")

# ------------------------------------------------------------------------------
# Driver cell
# ------------------------------------------------------------------------------

# The replica sense front is the row sense's: the low-threshold PMOS on the
# line and its series device charge X, and the same two NMOS reset it. The
# series device takes CLK instead of SE, so X integrates while CLK is low and
# is reset while CLK is high, and the second reset device is held on. X then
# crosses the detector's threshold as a row's X would cross its latch's.
#
#   name     type  drain    gate     source   bulk   size
FRONT = (
    ("sp",     "pl", "SPX",  "LINE",  "VDD",   "VDD", "sense_p"),
    ("sep",    "pl", "X",    "CLK",   "SPX",   "VDD", "pass_p"),
    ("xr1",    "n", "X",     "CLK",   "XR",    "VSS", "reset_n"),
    ("xr0",    "n", "XR",    "VDD",   "VSS",   "VSS", "reset_n"),
)

# Four inverting stages from X to SE, each skewed for the rising SE. CLKB
# gates the first and the third, so SE falls three stages after CLK rises,
# before the replica line is precharged again.
CHAIN = (
    ("ckp",    "p", "CLKB",  "CLK",   "VDD",   "VDD", "clock_p"),
    ("ckn",    "n", "CLKB",  "CLK",   "VSS",   "VSS", "clock_n"),
    # A = NAND(X, CLKB), the detector
    ("ap0",    "p", "A",     "X",     "VDD",   "VDD", "detect_p"),
    ("ap1",    "p", "A",     "CLKB",  "VDD",   "VDD", "detect_p"),
    ("an0",    "n", "A",     "X",     "NA",    "VSS", "detect_n"),
    ("an1",    "n", "NA",    "CLKB",  "VSS",   "VSS", "detect_n"),
    # B = not A
    ("bp",     "p", "B",     "A",     "VDD",   "VDD", "stage_p"),
    ("bn",     "n", "B",     "A",     "VSS",   "VSS", "stage_n"),
    # C = NAND(B, CLKB). A wide PMOS on CLKB beside it pulls C up as soon
    # as CLK rises, so SE falls early in the high phase and the row senses
    # have time to reset.
    ("cp0",    "p", "C",     "B",     "VDD",   "VDD", "gate_p"),
    ("cp1",    "p", "C",     "CLKB",  "VDD",   "VDD", "gate_p"),
    ("cpf",    "p", "C",     "CLKB",  "VDD",   "VDD", "fall_p"),
    ("cn0",    "n", "C",     "B",     "NC",    "VSS", "gate_n"),
    ("cn1",    "n", "NC",    "CLKB",  "VSS",   "VSS", "gate_n"),
    # SE driver
) + tuple((f"dp{part}", "p", "SE", "C", "VDD", "VDD", "drive_p") for part in range(DRIVE_PARTS)) + (
    ("dn",     "n", "SE",    "C",     "VSS",   "VSS", "drive_n"),
)


def _trim_inverters():
    rows = []
    for bit in range(TRIM_BITS):
        rows.append((f"tp{bit}", "p", f"TRIMB{bit}", f"TRIM{bit}", "VDD", "VDD", "trim_p"))
        rows.append((f"tn{bit}", "n", f"TRIMB{bit}", f"TRIM{bit}", "VSS", "VSS", "trim_n"))
    return tuple(rows)


# A load unit is a transmission gate from the line to its node, an NMOS gate
# capacitor on the node, and a PMOS that precharges the node with the line,
# so a unit that is switched on starts every search at VDD however short the
# precharge.
def _load_units():
    rows = []
    for unit, bit in enumerate(UNITS):
        node = f"LD{unit}"
        rows += [
            (f"un{unit}", "n", "LINE", f"TRIM{bit}",  node,  "VSS", "switch_n"),
            (f"up{unit}", "p", "LINE", f"TRIMB{bit}", node,  "VDD", "switch_p"),
            (f"uc{unit}", "n", "VSS",  node,          "VSS", "VSS", "unit_cap"),
            (f"ur{unit}", "p", node,   "PCB",         "VDD", "VDD", "unit_pre"),
        ]
    return tuple(rows)


DEVICES = FRONT + _trim_inverters() + _load_units() + CHAIN

INTERNAL = ("SPX", "X", "XR", "CLKB", "A", "NA", "B", "C", "NC") \
    + tuple(f"TRIMB{bit}" for bit in range(TRIM_BITS)) \
    + tuple(f"LD{unit}" for unit in range(len(UNITS)))

KEYS = ("unit_cap", "switch_n", "switch_p", "unit_pre", "trim_p", "trim_n",
        "clock_p", "clock_n", "detect_p", "detect_n", "stage_p", "stage_n",
        "gate_p", "gate_n", "fall_p", "drive_p", "drive_n")


def size_keys():
    return KEYS


def build_driver(sizes):
    section = {key: sizes["ml_sense"][key] for key in FRONT_KEYS}
    section.update({key: sizes[DRIVER][key] for key in KEYS})
    module = cam.shell(DRIVER, DRIVER_PORTS, INTERNAL)
    cam.place(module, DEVICES, section)
    return module


# ------------------------------------------------------------------------------
# Generator cell
# ------------------------------------------------------------------------------

# The replica row is a word row's storage cells and precharge. Every cell is
# held cleared by VRST, its write port shut and its search lines low, except
# bit 0, the far end from the sense, whose SL is SLR. SLR rises in every
# search, so the replica misses by one bit in every search, as the slowest
# missing data row does. The parity cell keeps the line's length and PL
# stays precharged.
def build(bits=word.BITS):
    module = h.Module(name=CELL)
    for port in PORTS:
        module.add(h.Port(name=port))
    module.add(h.Signal(name="ML"))
    module.add(h.Signal(name="PL"))

    cells = {cell: word.external(cell, cam.ports(cell)) for cell in cam.CELLS}
    cells["ml_pre"] = word.external("ml_pre", periphery.PORTS["ml_pre"])
    cells[DRIVER] = word.external(DRIVER, DRIVER_PORTS)

    low, high = module.VSS, module.VDD
    for index in range(bits):
        search = module.SLR if index == 0 else low
        module.add(cells["cam_bit"]()(WL=low, BL=low, BLB=low, SL=search, SLB=low,
                                      ML=module.ML, VRST=high, VDD=high, VSS=low),
                   name=f"b{index}")
    module.add(cells["cam_vbit"]()(WL=low, BL=low, BLB=low, SL=low, SLB=low,
                                   ML=module.ML, VRST=high, VDD=high, VSS=low), name="v")
    module.add(cells["cam_pbit"]()(WL=low, BL=low, BLB=low, SL=low, SLB=low,
                                   PL=module.PL, VRST=high, VDD=high, VSS=low), name="p")
    module.add(cells["ml_pre"]()(PCB=module.PCB, ML=module.ML, PL=module.PL, VDD=high),
               name="pre")
    module.add(cells[DRIVER]()(LINE=module.ML, CLK=module.CLK, PCB=module.PCB,
                               TRIM0=module.TRIM0, TRIM1=module.TRIM1, TRIM2=module.TRIM2,
                               SE=module.SE, VDD=high, VSS=low), name="drv")
    return module
