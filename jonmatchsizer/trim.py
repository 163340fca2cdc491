# ------------------------------------------------------------------------------
# trim.py
# Trim code search on the sized netlists
# ------------------------------------------------------------------------------

import re
import shutil
import time
from pathlib import Path

from . import kits, netlist, sizes, spice
from .measure import trim as figures
from .netlist import segen

BENCH = sizes.ROOT / "benches" / "trim.sp"

# cells of the bench, in the order their netlists are read
CELLS = ("cam_bit", "cam_vbit", "cam_pbit", "ml_pre", "ml_sense", "perr_gate",
         "cam_word", segen.DRIVER, segen.CELL)

_FIRST = re.compile(r"^\.csparam first_code\s*=.*$", re.MULTILINE)
_LAST  = re.compile(r"^\.csparam last_code\s*=.*$", re.MULTILINE)


class TrimInputError(Exception):
    pass


def check_arguments(kit_name, corner):
    kit = kits.load(kit_name)
    if corner not in kit.CORNERS:
        raise TrimInputError(f"unknown corner '{corner}' for {kit.NAME} "
                             f"(known: {', '.join(kit.CORNERS)})")
    if shutil.which("ngspice") is None:
        raise TrimInputError("ngspice not found on PATH")
    return kit


def deck(kit_name, corner, folder, code):
    """The trim bench for one code, on the netlists in folder."""
    body = BENCH.read_text()
    title, _, body = body.partition("\n")
    body = _FIRST.sub(f".csparam first_code = {code}", body, count=1)
    body = _LAST.sub(f".csparam last_code = {code}", body, count=1)
    lines = [title, spice.header(kit_name, corner).rstrip("\n")]
    lines += [f'.include "{Path(folder) / f"{cell}.spice"}"' for cell in CELLS]
    lines.append(f'.include "{Path(folder) / netlist.ROW_PARAMETERS}"')
    return "\n".join(lines) + "\n" + body


def evaluate(kit_name, corner, netlists, folder, code):
    fields = ("se_ps", "miss_mv", "match_mv")
    names = [f"{name}_{code}" for name in fields] + ["target_mv"]
    values = spice.run(deck(kit_name, corner, netlists, code), Path(folder) / f"code{code}",
                       expect=names)
    entry = {name: values[f"{name}_{code}"] for name in fields}
    target, table = figures.check(values["target_mv"], {code: entry}, [code])
    return target, table[code]


def search(measure, progress=print):
    """Least code whose margin reaches the target, by bisection over the codes.

    measure(code) returns (target, entry). The margin rises with the code, so
    the answer lies in [low, high), high = CODES meaning that no code does."""
    low, high = 0, figures.CODES
    visited = {}
    while low < high:
        code = (low + high) // 2
        target, entry = measure(code)
        visited[code] = entry
        value = figures.margin(entry)
        meets = value >= target
        progress(f"  code {code}: SE {entry['se_ps']:.1f} ps after CLK falls, margin "
                 f"{value:.1f} mV (miss {entry['miss_mv']:.1f}, match {entry['match_mv']:.1f}), "
                 + (f"meets {target:.1f} mV" if meets else f"under {target:.1f} mV"))
        if meets:
            high = code
        else:
            low = code + 1
    return low, visited


def run(kit_name, corner, sizes_path=None, progress=print):
    started = time.monotonic()
    kit = check_arguments(kit_name, corner)
    folder = sizes.ROOT / "build" / kit.NAME / "trim" / corner
    netlists = folder / "netlist"
    netlist.write(kit.NAME, netlists, sizes_path)
    progress(f"trim search at {corner} on the sized netlists of {sizes.shown(sizes_path or sizes.default_path(kit.NAME))}")

    code, visited = search(lambda value: evaluate(kit.NAME, corner, netlists, folder, value),
                           progress)
    if code == figures.CODES:
        progress(f"no code reaches the margin target at {corner}")
    progress(f"trim code {code} at {corner}, {len(visited)} runs in "
             f"{time.monotonic() - started:.0f} s")
    return code, visited
