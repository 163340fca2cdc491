#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# trim.py
# Trim figures from the trim.sp run
# ------------------------------------------------------------------------------

import os
import sys

sys.path.insert(0, os.getcwd())
from jonmatchsizer.measure.trim import TrimError, figures

FORMATS = {"codes": "{}", "code": "{}"}

folder = os.environ.get("SIGNOFF_DIR", ".")
try:
    with open(os.path.join(folder, "run.log")) as log:
        result = figures(log.read())
except (OSError, TrimError) as error:
    print(f"trim: {error}", file=sys.stderr)
    sys.exit(1)
for name, value in result.items():
    print(f"{name} = " + FORMATS.get(name, "{:.2f}").format(value))
