#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# trim.py
# Trim figures from the trim.sp run
# ------------------------------------------------------------------------------

import os
import sys

sys.path.insert(0, os.getcwd())
from jonmatchsizer.measure.trim import TrimError, figures

folder = os.environ.get("SIGNOFF_DIR", ".")
try:
    with open(os.path.join(folder, "run.log")) as log:
        result = figures(log.read())
except (OSError, TrimError) as error:
    print(f"trim: {error}", file=sys.stderr)
    sys.exit(1)
print(f"codes = {result['codes']}")
print(f"step_pct = {result['step_pct']:.2f}")
print(f"code = {result['code']}")
