# ------------------------------------------------------------------------------
# netlist/__init__.py
# SPICE netlists of the drawn cells
# ------------------------------------------------------------------------------

import io
from pathlib import Path

import hdl21 as h

from .. import kits, sizes
from . import cam, periphery, plain, word

CELLS = cam.CELLS + periphery.CELLS + (word.CELL,)

# Kits whose generators exist
GENERATED = ("sky130",)


class NetlistError(Exception):
    pass


def default_dir(kit_name):
    return sizes.ROOT / "build" / kit_name / "netlist"


def write(kit_name, out_dir=None, sizes_path=None, bits=word.BITS):
    kit = kits.load(kit_name)
    if kit.NAME not in GENERATED:
        raise NetlistError(f"the {kit.TITLE} generators are not built yet")
    cell_sizes = sizes.load(kit.NAME, sizes_path)
    _check_sizes(cell_sizes)

    modules = [cam.build(cell, cell_sizes) for cell in cam.CELLS]
    modules += [periphery.build(cell, cell_sizes) for cell in periphery.CELLS]
    modules.append(word.build(bits))

    out_dir = Path(out_dir) if out_dir is not None else default_dir(kit.NAME)
    out_dir.mkdir(parents=True, exist_ok=True)

    written = []
    for module in modules:
        path = out_dir / f"{module.name}.spice"
        text = io.StringIO()
        h.netlist(module, text, fmt="spice")
        try:
            path.write_text(plain.rewrite(text.getvalue()))
        except plain.PlainError as error:
            raise NetlistError(f"{module.name}: {error}") from None
        written.append(path)
    return written


# The loader requires only the cam_bit section, so the periphery sections are
# checked here to report a missing size on one line instead of a KeyError.
def _check_sizes(cell_sizes):
    label = sizes.shown(cell_sizes.path)
    for cell in periphery.CELLS:
        if cell not in cell_sizes.sections:
            raise NetlistError(f"{label}: {cell} is missing")
        for key in periphery.size_keys(cell):
            if key not in cell_sizes[cell]:
                raise NetlistError(f"{label}: {cell}.{key} is missing")
