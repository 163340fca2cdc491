# ------------------------------------------------------------------------------
# drawn.py
# The word row drawn and extracted at candidate sizes
# ------------------------------------------------------------------------------

import os
import re
import shutil
import subprocess
from pathlib import Path

from .. import kits, netlist, sizes

# Cells that the word deck takes from their extraction
CELLS = ("cam_word", "ml_sense")

LAYOUT = sizes.ROOT / "layout"
LIMITS = sizes.ROOT / "signoff"
CONFIG = "extract.toml"

# A run that takes longer has hung
MAGIC_SECONDS   = 300
EXTRACT_SECONDS = 600


class DrawnError(RuntimeError):
    pass


def _magicrc(kit):
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise DrawnError("PDK_ROOT is not set, so the Magic set-up cannot be found")
    path = Path(root) / kit.PDK_FOLDER / "libs.tech" / "magic" / f"{kit.PDK_FOLDER}.magicrc"
    if not path.is_file():
        raise DrawnError(f"{path}: Magic set-up not found")
    return path


def check_tools(kit_name):
    """Magic, signoff and the Magic set-up of the kit, each named when missing."""
    kit = kits.load(kit_name)
    if kit.NAME != "sky130":
        raise DrawnError(f"the {kit.TITLE} layouts are not drawn yet")
    for tool in ("magic", "signoff"):
        if shutil.which(tool) is None:
            raise DrawnError(f"{tool} is not on the path")
    return _magicrc(kit)


def _last_line(text):
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    return lines[-1] if lines else "no output"


def draw(kit_name, sizes_path, folder, cells=CELLS):
    """GDS of each cell at the sizes of sizes_path, in folder/gds."""
    rcfile = check_tools(kit_name)
    gds = Path(folder) / "gds"
    gds.mkdir(parents=True, exist_ok=True)
    environment = dict(os.environ, JMS_SIZES=str(Path(sizes_path).resolve()),
                       JMS_GDS_DIR=str(gds.resolve()))
    for cell in cells:
        target = gds / f"{cell}.gds"
        target.unlink(missing_ok=True)
        try:
            result = subprocess.run(
                ["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile),
                 str(LAYOUT / "sky130" / f"{cell}.tcl")],
                cwd=sizes.ROOT, env=environment, stdin=subprocess.DEVNULL,
                capture_output=True, text=True, timeout=MAGIC_SECONDS)
        except subprocess.TimeoutExpired:
            raise DrawnError(f"{cell}: Magic did not finish in {MAGIC_SECONDS} s") from None
        if result.returncode != 0 or not target.is_file():
            # the scripts give their reason on stderr; Magic's own chatter is on stdout
            raise DrawnError(f"{cell}: {_last_line(result.stderr or result.stdout)}")
    return gds


def extract(kit_name, netlists, gds, folder, cells=CELLS):
    """Flat extracted netlists of the cells, from signoff extract in folder."""
    kit = kits.load(kit_name)
    folder = Path(folder)
    limits = f"cam16x10_{kit.NAME}.limits.toml"
    (folder / "signoff").mkdir(parents=True, exist_ok=True)
    shutil.copy(LIMITS / limits, folder / "signoff" / limits)
    listed = ", ".join(f'"{cell}"' for cell in netlist.CELLS)
    (folder / CONFIG).write_text(
        f'include = "signoff/{limits}"\n'
        f"[library]\n"
        f"cells     = [{listed}]\n"
        f'layout    = "{Path(gds).resolve()}/{{cell}}.gds"\n'
        f'schematic = "{Path(netlists).resolve()}/{{cell}}.spice"\n')
    extracted = folder / "build" / "extracted"
    for cell in cells:
        (extracted / f"{cell}.spice").unlink(missing_ok=True)
    try:
        result = subprocess.run(["signoff", "extract", CONFIG, *cells], cwd=folder,
                                stdin=subprocess.DEVNULL, capture_output=True, text=True,
                                timeout=EXTRACT_SECONDS)
    except subprocess.TimeoutExpired:
        raise DrawnError(f"signoff extract did not finish in {EXTRACT_SECONDS} s") from None
    paths = {cell: extracted / f"{cell}.spice" for cell in cells}
    missing = [cell for cell, path in paths.items() if not path.is_file()]
    if result.returncode != 0 or missing:
        text = result.stdout + result.stderr
        failed = [line.strip() for line in text.splitlines() if line.strip().startswith("FAIL")]
        raise DrawnError(f"signoff extract: {failed[0] if failed else _last_line(text)}")
    return paths


def row(kit_name, sizes_path, netlists, folder, cells=CELLS):
    """The word row and its sense, or other cells, drawn and extracted at one
    set of sizes."""
    gds = draw(kit_name, sizes_path, folder, cells)
    return extract(kit_name, netlists, gds, folder, cells)


def flat_probes(text, instances):
    """A deck written for the schematic, with its probes and initial conditions
    of nets inside the cells of a flat extracted instance renamed as the
    extraction names them (v(xrow.xb0.q) becomes v(xrow.xb0_q))."""
    for instance in instances:
        text = re.sub(rf"v\({instance}\.(\w+)\.(\w+)\)", rf"v({instance}.\1_\2)", text)
    return text
