# ------------------------------------------------------------------------------
# layout_runner.py
# Magic batch runs for the layout tests
# ------------------------------------------------------------------------------

import os
import shutil
import subprocess
from pathlib import Path

ROOT   = Path(__file__).resolve().parents[1]
LAYOUT = ROOT / "layout" / "sky130"
SIZES  = ROOT / "sizes" / "sky130.json"


def magic(script, timeout=900, **settings):
    """One Magic run of a layout script, with its settings in the environment."""
    program = shutil.which("magic")
    assert program, "magic is not on the path"
    rcfile = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"
    assert rcfile.is_file(), f"{rcfile} is missing"
    environment = dict(os.environ, **{key: str(value) for key, value in settings.items()})
    return subprocess.run([program, "-dnull", "-noconsole", "-rcfile", str(rcfile), str(script)],
                          cwd=ROOT, env=environment, capture_output=True, text=True,
                          timeout=timeout)
