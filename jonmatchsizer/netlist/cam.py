# ------------------------------------------------------------------------------
# netlist/cam.py
# CAM data, valid and parity bit cells
# ------------------------------------------------------------------------------

import hdl21 as h
import sky130_hdl21 as sky
import sky130_hdl21.primitives as prim

from ..kits import sky130

CELLS = ("cam_bit", "cam_vbit", "cam_pbit")

# Line that each cell discharges on a miss
LINE = {
    "cam_bit":  "ML",
    "cam_vbit": "ML",
    "cam_pbit": "PL",
}

PORTS    = ("WL", "BL", "BLB", "SL", "SLB", "LINE", "VRST", "VDD", "VSS")
INTERNAL = ("Q", "QB", "N1", "N2")

# Every cell carries the reset device, not only the valid bit. VRST then
# clears the data and parity bits too, and a cleared word keeps parity 0.
#
#   name   type  drain   gate    source  bulk   size
DEVICES = (
    ("pu0", "p", "Q",    "QB",   "VDD",  "VDD", "pull_up"),
    ("pu1", "p", "QB",   "Q",    "VDD",  "VDD", "pull_up"),
    ("pd0", "n", "Q",    "QB",   "VSS",  "VSS", "pull_down"),
    ("pd1", "n", "QB",   "Q",    "VSS",  "VSS", "pull_down"),
    ("ax0", "n", "BL",   "WL",   "Q",    "VSS", "access"),
    ("ax1", "n", "BLB",  "WL",   "QB",   "VSS", "access"),
    ("ct0", "n", "LINE", "Q",    "N1",   "VSS", "compare_bit"),
    ("cs0", "n", "N1",   "SLB",  "VSS",  "VSS", "compare_search"),
    ("ct1", "n", "LINE", "QB",   "N2",   "VSS", "compare_bit"),
    ("cs1", "n", "N2",   "SL",   "VSS",  "VSS", "compare_search"),
    ("rst", "n", "Q",    "VRST", "VSS",  "VSS", "reset"),
)

PRIMITIVES = {
    "n":  prim.NMOS_1p8V_STD,
    "p":  prim.PMOS_1p8V_STD,
    "pl": prim.PMOS_1p8V_LOW,
}


class SizeRuleError(ValueError):
    pass


def ports(cell):
    return tuple(LINE[cell] if port == "LINE" else port for port in PORTS)


def devices(cell):
    line = LINE[cell]
    return tuple(
        (name, kind) + tuple(line if net == "LINE" else net for net in nets) + (size,)
        for name, kind, *nets, size in DEVICES
    )


def build(cell, sizes):
    module = shell(cell, ports(cell), INTERNAL)
    place(module, devices(cell), sizes["cam_bit"])
    return module


def shell(name, ports, internal):
    """An empty module with its ports and internal nets."""
    module = h.Module(name=name)
    for port in ports:
        module.add(h.Port(name=port))
    for signal in internal:
        module.add(h.Signal(name=signal))
    return module


def table_keys(table):
    """The sizes keys of a device table, in the order of first use."""
    return tuple(dict.fromkeys(row[-1] for row in table))


def place(module, table, section):
    """Add one transistor per row of a device table, sized from a sizes section."""
    for name, kind, drain, gate, source, bulk, size in table:
        if kind == "pl" and section[size].l < sky130.LVT_L_MIN:
            raise SizeRuleError(f"{size}.l = {section[size].l:g} is below {sky130.LVT_L_MIN:g} um, "
                                f"the least length of the low-threshold PMOS")
        params = sky.Sky130MosParams(w=section[size].w, l=section[size].l)
        instance = PRIMITIVES[kind](params)(
            d=getattr(module, drain),
            g=getattr(module, gate),
            s=getattr(module, source),
            b=getattr(module, bulk),
        )
        module.add(instance, name=name)
