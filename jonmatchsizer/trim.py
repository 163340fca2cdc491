# ------------------------------------------------------------------------------
# trim.py
# Trim code search on the sized netlists
# ------------------------------------------------------------------------------

import json
import re
import shutil
import time
from pathlib import Path

from . import kits, netlist, sizes, spice, targets
from .measure import trim as figures
from .netlist import errload, segen
from .sizing import drawn

BENCH = sizes.ROOT / "benches" / "trim.sp"

# cells of the bench, in the order their netlists are read
CELLS = ("cam_bit", "cam_vbit", "cam_pbit", "ml_pre", "ml_sense", "perr_gate",
         "cam_word", segen.DRIVER, segen.CELL, errload.CELL)

# cells that the bench takes from their extraction, and their instances in it
DRAWN = ("cam_word", "ml_sense", segen.CELL)
FLAT  = ("xrow",)

# edges that the bench takes at the run's end when they do not come
MAY_FAIL = ("t_off2", "t_off3", "t_perr", "t_xpl", "t_xml")

_SETTINGS = {name: re.compile(rf"^\.csparam {name}\s*=.*$", re.MULTILINE)
             for name in ("first_code", "last_code", "bisect")}


class TrimInputError(Exception):
    pass


def check_arguments(kit_name, corner):
    kit = kits.load(kit_name)
    if corner not in kit.CORNERS:
        raise TrimInputError(f"unknown corner '{corner}' for {kit.NAME} "
                             f"(known: {', '.join(kit.CORNERS)})")
    if shutil.which("ngspice") is None:
        raise TrimInputError("ngspice not found on PATH")
    try:
        drawn.check_tools(kit.NAME)
    except drawn.DrawnError as error:
        raise TrimInputError(str(error)) from None
    return kit


def deck(kit_name, corner, folder, first, last=None, extracted=None):
    """The trim bench for codes first to last, with no bisection, on the netlists
    in folder, or with the drawn cells taken from the extracted netlists given."""
    body = BENCH.read_text()
    title, _, body = body.partition("\n")
    values = {"first_code": first, "last_code": first if last is None else last, "bisect": 0}
    for name, value in values.items():
        body = _SETTINGS[name].sub(f".csparam {name} = {value}", body, count=1)
    lines = [title, spice.header(kit_name, corner).rstrip("\n")]
    if extracted:
        paths = [extracted[cell] for cell in DRAWN] + [Path(folder) / f"{errload.CELL}.spice"]
        body = drawn.flat_probes(body, FLAT)
    else:
        paths = [Path(folder) / f"{cell}.spice" for cell in CELLS]
    lines += [f'.include "{path}"' for path in paths]
    lines.append(f'.include "{Path(folder) / netlist.ROW_PARAMETERS}"')
    return "\n".join(lines) + "\n" + body


def evaluate(kit_name, corner, netlists, folder, code, extracted=None):
    """One run of the bench at one code: (target, low-phase limit, entry)."""
    names = [f"{name}_{code}" for name in figures.PER_CODE]
    values = spice.run(deck(kit_name, corner, netlists, code, extracted=extracted),
                       Path(folder) / f"code{code}",
                       expect=names + ["target_mv", "low_limit_ps", "stored_code"],
                       may_fail=MAY_FAIL)
    text = "\n".join(f"{name} = {value}" for name, value in values.items())
    run = figures.read(text, codes=[code], margins=False)
    return run.target, run.limit, dict(run.table[code], low_limit_ps=run.limit)


def search(measure, progress=print):
    """Least code whose decisions meet the target, by bisection over the codes.

    measure(code) returns (target, limit, entry). The margin rises with the
    code, so the answer lies in [low, high), high = CODES meaning that no code
    does."""
    low, high = 0, figures.CODES
    visited = {}
    while low < high:
        code = (low + high) // 2
        target, limit, entry = measure(code)
        visited[code] = entry
        meets = figures.passes(entry)
        progress(f"  code {code}: SE {entry['se_ps']:.1f} ps after CLK falls, low phase "
                 f"{entry['low_ps']:.1f} ps of {limit:.1f}, "
                 + (f"meets {target:.1f} mV" if meets else f"under {target:.1f} mV"))
        if meets:
            high = code
        else:
            low = code + 1
    return low, visited


def accept(code, visited, corner, target):
    """The code that the search found, refused when it reaches no target or
    when its low phase does not fit the cycle."""
    if code == figures.CODES:
        raise figures.TrimError(f"no code reaches the {target:.1f} mV margin target at {corner}")
    entry = visited[code]
    limit = entry["low_limit_ps"]
    if not figures.fits(entry, limit):
        raise figures.TrimError(
            f"code {code} reaches the target at {corner} but does not fit the low phase: "
            f"{entry['low_ps']:.1f} ps to PERR with the latch's set-up, over {limit:.1f} ps")
    return code


def sigma_note(sigma, code, corner):
    """A line for a code other than the one at which the corner's sigma was
    measured, or an empty string. The Monte Carlo run takes the stored code, so
    it can only follow the trim."""
    if sigma.code == code:
        return ""
    return (f"the {corner} sigma of {sigma.sigma_mv:.1f} mV was measured at code {sigma.code}, "
            f"not at code {code}: run the trim bench's Monte Carlo at {corner} again and "
            f"store its sigma")


def store(kit_name, corner, code, sizes_path=None):
    """Write the corner's code into the sizes file, leaving the rest as it was."""
    path = Path(sizes_path) if sizes_path else sizes.default_path(kits.load(kit_name).NAME)
    table = json.loads(path.read_text())
    table.setdefault("trim", {})[corner] = code
    temporary = path.with_suffix(".json.new")
    temporary.write_text(json.dumps(table, indent=2) + "\n")
    try:
        sizes.load(kit_name, temporary)
        targets.codes(table, kit_name, sizes.shown(path))
    except sizes.SizesError:
        temporary.unlink()
        raise
    temporary.replace(path)


def run(kit_name, corner, sizes_path=None, progress=print):
    started = time.monotonic()
    kit = check_arguments(kit_name, corner)
    path = Path(sizes_path) if sizes_path else sizes.default_path(kit.NAME)
    sizes.load(kit.NAME, path)
    table = json.loads(path.read_text())
    # the target comes from the corner's sigma, which must name its run
    sigma = targets.sigmas(table, kit.NAME, sizes.shown(path))[corner]
    folder = sizes.ROOT / "build" / kit.NAME / "trim" / corner
    netlists = folder / "netlist"
    netlist.write(kit.NAME, netlists, path)
    extracted = drawn.row(kit.NAME, path, netlists, folder, DRAWN)
    progress(f"trim search at {corner} on the drawn cells of {sizes.shown(path)}, "
             f"target {sigma.target_mv:.1f} mV")

    code, visited = search(lambda value: evaluate(kit.NAME, corner, netlists, folder, value,
                                                  extracted), progress)
    accept(code, visited, corner, sigma.target_mv)
    store(kit.NAME, corner, code, path)
    progress(f"trim code {code} at {corner}, {len(visited)} runs in "
             f"{time.monotonic() - started:.0f} s; stored in {sizes.shown(path)}")
    note = sigma_note(sigma, code, corner)
    if note:
        progress(note)
    return code, visited
