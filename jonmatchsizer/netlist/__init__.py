# ------------------------------------------------------------------------------
# netlist/__init__.py
# SPICE netlists of the drawn cells
# ------------------------------------------------------------------------------

import io
import json
import math
from pathlib import Path

import hdl21 as h

from .. import kits, sizes, targets
from . import cam, clkbuf, errload, errmerge, pargen, periphery, plain, segen, sldrv, word

CELLS = cam.CELLS + periphery.CELLS + (word.CELL,) + segen.CELLS + (clkbuf.CELL,) \
    + (errmerge.CELL,) + sldrv.CELLS + (pargen.CELL,)

# Testbench loads that are not drawn cells
LOADS = (errload.CELL, errload.TRIP)

# Kits whose generators exist
GENERATED = ("sky130",)

# Timing and loads of benches/row.sp, written beside the netlists
ROW_PARAMETERS = "row_params.spice"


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
    row_parameters = _row_parameters(kit, cell_sizes, bits)

    try:
        modules = [cam.build(cell, cell_sizes) for cell in cam.CELLS]
        modules += [periphery.build(cell, cell_sizes) for cell in periphery.CELLS]
        modules.append(segen.build_driver(cell_sizes))
        modules.append(errload.build(cell_sizes))
        modules.append(errload.build_trip())
        modules.append(clkbuf.build(cell_sizes))
        modules.append(errmerge.build(cell_sizes))
        modules += [sldrv.build(cell, cell_sizes) for cell in sldrv.CELLS]
        modules.append(pargen.build(cell_sizes))
    except cam.SizeRuleError as error:
        raise NetlistError(f"{sizes.shown(cell_sizes.path)}: {error}") from None
    modules.append(word.build(bits))
    modules.append(segen.build(bits))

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

    (out_dir / ROW_PARAMETERS).write_text(row_parameters)
    return written


# The loader requires only the cam_bit section, so the periphery sections are
# checked here to report a missing size on one line instead of a KeyError.
def _check_sizes(cell_sizes):
    label = sizes.shown(cell_sizes.path)
    sections = [(cell, periphery.size_keys(cell)) for cell in periphery.CELLS]
    sections.append((segen.DRIVER, segen.size_keys()))
    sections.append((errload.SECTION, errload.size_keys()))
    sections.append((clkbuf.CELL, clkbuf.size_keys()))
    sections += list(errmerge.size_keys().items())
    sections += [(cell, sldrv.size_keys(cell)) for cell in sldrv.CELLS]
    sections.append((pargen.CELL, pargen.size_keys()))
    for cell, keys in sections:
        if cell not in cell_sizes.sections:
            raise NetlistError(f"{label}: {cell} is missing")
        for key in keys:
            if key not in cell_sizes[cell]:
                raise NetlistError(f"{label}: {cell}.{key} is missing")


# ------------------------------------------------------------------------------
# Row testbench parameters
# ------------------------------------------------------------------------------

# benches/row.sp runs at the cycle limit, with the clock of the sizes file and
# the word testbench's edges. Its loads stand for the rows that it leaves out,
# at the sizing corner. The sizing imports this package, so the sizing modules
# are imported here rather than at the top.
def _row_parameters(kit, cell_sizes, bits):
    from ..sizing import equations, refine, size
    from ..sizing import word as word_deck

    label = sizes.shown(cell_sizes.path)
    table = json.loads(cell_sizes.path.read_text())
    clock = table.get("clock")
    for key in ("se_delay_ns", "high_share"):
        value = clock.get(key) if isinstance(clock, dict) else None
        if isinstance(value, bool) or not isinstance(value, (int, float)) \
                or not math.isfinite(value) or value <= 0:
            raise NetlistError(f"{label}: clock.{key} is missing or not a positive number")
    if clock["high_share"] >= 1:
        raise NetlistError(f"{label}: clock.high_share = {clock['high_share']} is not below 1")
    device_data = table.get("device_data")
    data = device_data.get(size.CORNER) if isinstance(device_data, dict) else None
    if not isinstance(data, dict):
        raise NetlistError(f"{label}: device_data.{size.CORNER} is missing")
    try:
        corner = equations.Corner.from_table(kit.CORNERS[size.CORNER].vdd, data,
                                             f"{label}: device_data.{size.CORNER}")
    except equations.ModelError as error:
        raise NetlistError(str(error)) from None

    try:
        sigmas = targets.sigmas(table, kit.NAME, label)
        codes = targets.codes(table, kit.NAME, label)
    except sizes.SizesError as error:
        raise NetlistError(str(error)) from None
    target = targets.by_corner(kit.NAME, {corner: sigma.target_mv * 1e-3
                                          for corner, sigma in sigmas.items()}, -1)
    code = targets.by_corner(kit.NAME, codes, -1)

    timing = word_deck.Timing()
    load = word_deck.loads(corner, table, bits=bits, simulated=1)
    values = (
        ("row_period",    refine.CYCLE_LIMIT),
        ("row_high",      clock["high_share"]),
        ("row_start",     timing.start),
        ("row_edge",      timing.edge),
        ("row_se_delay",  clock["se_delay_ns"] * 1e-9),
        ("row_se_edge",   timing.se_edge),
        ("row_se_off",    timing.se_off),
        ("row_sl_delay",  timing.sl_delay),
        ("row_sl_edge",   timing.sl_edge),
        ("row_pre_on",    timing.pre_on),
        ("row_encoder",   word_deck.ENCODER),
        ("row_decide",    word_deck.DECIDE),
        ("row_span",      word_deck.SPAN),
        ("row_steps",     word_deck.STEPS),
        ("row_c_sl",      load.c_sl),
        ("row_c_err",     load.c_err_rows + load.c_err_wire),
        ("row_c_err_wire", load.c_err_wire),
        ("row_c_perr",    load.c_perr),
        ("row_setup",     word_deck.LATCH_SETUP),
        ("row_slr_delay", segen.SLR_DELAY),
        ("row_trim_steps", segen.TRIM_STEPS),
    )
    lines = [f"* {ROW_PARAMETERS}",
             f"* Written by `jonmatchsizer netlist --kit {kit.NAME}` from {label}; "
             f"loads at {size.CORNER}"]
    lines += [f".param {name:<14} = {value:.6g}" for name, value in values]
    lines += ["", "* stored with the sizes for each corner, picked by the locked corner_id;",
              "* an unknown corner gets -1, which the benches refuse",
              f".param row_target     = {target}",
              f".param row_code       = {code}"]
    return "\n".join(lines) + "\n"
