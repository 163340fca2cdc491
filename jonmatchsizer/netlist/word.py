# ------------------------------------------------------------------------------
# netlist/word.py
# One CAM word row built from the cells
# ------------------------------------------------------------------------------

import hdl21 as h

from . import cam, periphery

CELL = "cam_word"
BITS = 8

CONTROL = ("WL", "VRST", "PCB", "SE", "CLK", "ERR", "MATCH", "MATCH_H", "PE")
COLUMN  = ("BL", "BLB", "SL", "SLB")
SUPPLY  = ("VDD", "VSS")

# Column suffix of the valid and parity bits
VALID  = "V"
PARITY = "P"


def column(suffix):
    return tuple(f"{name}{suffix}" for name in COLUMN)


def ports(bits=BITS):
    data = tuple(port for bit in range(bits) for port in column(bit))
    return CONTROL + data + column(VALID) + column(PARITY) + SUPPLY


def external(cell, cell_ports):
    """A drawn cell as a module of its own, instantiated by name."""
    return h.ExternalModule(
        name=cell,
        port_list=[h.Port(name=port) for port in cell_ports],
        paramtype=type(h.NoParams),
    )


def _bit(module, cells, cell, suffix):
    bitline, bitline_bar, search, search_bar = (getattr(module, net) for net in column(suffix))
    line = cam.LINE[cell]
    return cells[cell]()(
        WL=module.WL, BL=bitline, BLB=bitline_bar, SL=search, SLB=search_bar,
        **{line: getattr(module, line)},
        VRST=module.VRST, VDD=module.VDD, VSS=module.VSS,
    )


def build(bits=BITS):
    module = h.Module(name=CELL)
    for port in ports(bits):
        module.add(h.Port(name=port))
    module.add(h.Signal(name="ML"))
    module.add(h.Signal(name="PL"))

    # The netlister rejects two external modules of one name, so each cell is
    # declared once and instantiated from here.
    cells = {cell: external(cell, cam.ports(cell)) for cell in cam.CELLS}
    cells.update({cell: external(cell, periphery.PORTS[cell]) for cell in periphery.CELLS})

    # Storage cells, bit 0 at the far end of ML from the sense
    for bit in range(bits):
        module.add(_bit(module, cells, "cam_bit", bit), name=f"b{bit}")
    module.add(_bit(module, cells, "cam_vbit", VALID), name="v")
    module.add(_bit(module, cells, "cam_pbit", PARITY), name="p")

    # Precharge
    precharge = cells["ml_pre"]()(PCB=module.PCB, ML=module.ML, PL=module.PL, VDD=module.VDD)
    module.add(precharge, name="pre")

    # Sense
    sense = cells["ml_sense"]
    shared = dict(SE=module.SE, CLK=module.CLK, VDD=module.VDD, VSS=module.VSS)
    module.add(sense()(LINE=module.ML, OUT=module.MATCH, OUT_H=module.MATCH_H,
                       MISS=h.NoConn(), **shared), name="sm")
    # a failing parity is a discharged PL, so PE is the miss output
    module.add(sense()(LINE=module.PL, OUT=h.NoConn(), OUT_H=h.NoConn(), MISS=module.PE,
                       **shared), name="sp")

    # Parity error
    error = cells["perr_gate"]()(ERR=module.ERR, MATCH=module.MATCH, PE=module.PE,
                                 PCB=module.PCB, VDD=module.VDD, VSS=module.VSS)
    module.add(error, name="err")

    return module
