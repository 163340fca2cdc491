#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# cell_hold.py
# Hold noise margin from the cell_hold.sp sweep
# ------------------------------------------------------------------------------

import os
import sys

sys.path.insert(0, os.getcwd())
from jonmatchsizer.measure.butterfly import ButterflyError, hold_margin, read_hold_file

folder = os.environ.get("SIGNOFF_DIR", ".")
try:
    forward, backward = read_hold_file(os.path.join(folder, "hold.txt"))
    margin = hold_margin(forward, backward)
except ButterflyError as error:
    print(f"cell_hold: {error}", file=sys.stderr)
    sys.exit(1)
print(f"snm_mv = {margin * 1000.0:.1f}")
