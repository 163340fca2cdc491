# ------------------------------------------------------------------------------
# netlist/__init__.py
# SPICE netlists of the drawn cells
# ------------------------------------------------------------------------------

from pathlib import Path

import hdl21 as h

from .. import kits, sizes
from . import cam

CELLS = cam.CELLS

# Kits whose generators exist
GENERATED = ("sky130",)


class NetlistError(Exception):
    pass


def default_dir(kit_name):
    return sizes.ROOT / "build" / kit_name / "netlist"


def write(kit_name, out_dir=None, sizes_path=None):
    kit = kits.load(kit_name)
    if kit.NAME not in GENERATED:
        raise NetlistError(f"the {kit.TITLE} generators are not built yet")
    cell_sizes = sizes.load(kit.NAME, sizes_path)

    out_dir = Path(out_dir) if out_dir is not None else default_dir(kit.NAME)
    out_dir.mkdir(parents=True, exist_ok=True)

    written = []
    for cell in CELLS:
        path = out_dir / f"{cell}.spice"
        with path.open("w") as file:
            h.netlist(cam.build(cell, cell_sizes), file, fmt="spice")
        written.append(path)
    return written
