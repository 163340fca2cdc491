# ------------------------------------------------------------------------------
# spice.py
# ngspice batch runner and result parser
# ------------------------------------------------------------------------------

import os
import re
import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import kits

# Kits whose model libraries the runner can load
WIRED = ("sky130",)

DECK = "deck.sp"
LOG  = "deck.log"
INIT = ".spiceinit"

# A figure is "name = number", optionally followed by the "at=" or "targ=" and
# "trig=" fields that some meas forms print after the value.
_NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
_FIGURE = re.compile(
    rf"^\s*([^\s=]+)\s*=\s*({_NUMBER})((?:\s+[A-Za-z]\w*=\s*{_NUMBER})*)\s*$")


class SpiceError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Deck header
# ------------------------------------------------------------------------------

def header(kit, corner, temp=None):
    kit = kits.load(kit)
    if kit.NAME not in WIRED:
        raise SpiceError(f"the {kit.TITLE} models are not wired into the runner yet")
    if corner not in kit.CORNERS:
        raise SpiceError(
            f"no corner '{corner}' in {kit.NAME} (known: {', '.join(kit.CORNERS)})")
    corner = kit.CORNERS[corner]

    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise SpiceError(f"PDK_ROOT is not set, so {kit.MODEL_LIBRARY} cannot be found")
    library = Path(pdk_root) / kit.MODEL_LIBRARY
    if not library.is_file():
        raise SpiceError(f"{library}: model library not found")

    # a crossing of the corner, such as ss at -40 C, changes its temperature
    # only and keeps the corner's trim code
    temp = corner.temp if temp is None else temp
    return (f'.lib "{library}" {corner.section}\n'
            f".temp {temp:g}\n"
            f".param vdd={corner.vdd:g}\n"
            f".param corner_id={corner.number}\n")


# ------------------------------------------------------------------------------
# Output parsing
# ------------------------------------------------------------------------------

def figures(text):
    values = {}
    for line in text.splitlines():
        match = _FIGURE.match(line)
        if match:
            values[match.group(1)] = float(match.group(2))
    return values


# ngspice drops a malformed R, C or L line or an unknown parameter with a
# warning and runs on, so those lines count as errors as well.
_ERROR_WORDS = ("error:", "fatal", "failed!", "not a valid", "unknown parameter")


def _is_error(line):
    text = line.strip().lower()
    return text.startswith("error") or any(word in text for word in _ERROR_WORDS)


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def _allowed(line, names):
    """A failed measure that the deck expects may fail and has a value set for."""
    text = line.strip()
    return any(re.search(rf"\b(?:meas tran|measure)\s+{re.escape(name)}\b", text, re.IGNORECASE)
               for name in names)


def run(deck, folder, expect=(), hsa=False, may_fail=()):
    folder = Path(folder)
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        raise SpiceError("ngspice not found on PATH")

    # Deck and start-up file
    folder.mkdir(parents=True, exist_ok=True)
    (folder / DECK).write_text(deck)
    # spe lets ngspice pick the size bin of a plain-number instance while it
    # reads the deck; hsa does too, but restarts the operating point at every
    # point of a DC sweep
    init = "set num_threads=1\n" + ("set ngbehavior=hsa\n" if hsa else "set ngbehavior=spe\n")
    (folder / INIT).write_text(init)

    # Run
    result = subprocess.run([ngspice, "-b", DECK], cwd=folder, stdin=subprocess.DEVNULL,
                            capture_output=True, text=True)
    log = folder / LOG
    log.write_text(result.stdout + result.stderr)

    # Checks
    errors = [line.strip() for line in (result.stdout + result.stderr).splitlines()
              if _is_error(line) and not _allowed(line, may_fail)]
    if result.returncode != 0:
        detail = f" ({errors[0]})" if errors else ""
        raise SpiceError(f"{log}: ngspice exited with status {result.returncode}{detail}")
    if errors:
        raise SpiceError(f"{log}: {errors[0]}")
    values = figures(result.stdout)
    missing = [name for name in expect if name not in values]
    if missing:
        raise SpiceError(f"{log}: ngspice printed no {', '.join(missing)}")
    return values


def workers():
    return os.cpu_count() or 1


_default_workers = workers


def run_many(jobs, workers=None):
    count = _default_workers() if workers is None else workers
    if count < 1:
        raise ValueError(f"workers = {count}, at least 1 is needed")

    # Two runs in one folder would overwrite each other's deck and log
    folders = [Path(folder).resolve() for _, folder, _ in jobs]
    if len(set(folders)) != len(folders):
        raise ValueError("two ngspice jobs share a run folder")

    with ThreadPoolExecutor(max_workers=count) as pool:
        futures = [pool.submit(run, deck, folder, expect) for deck, folder, expect in jobs]
    return [future.result() for future in futures]
