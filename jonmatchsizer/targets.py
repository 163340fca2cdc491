# ------------------------------------------------------------------------------
# targets.py
# Per-corner margin targets and trim codes
# ------------------------------------------------------------------------------

import json
import math
import re
from dataclasses import dataclass

from . import kits
from .sizes import SizesError

FLOOR_MV = 60.0     # the specification's margin
SAMPLES  = 20       # least Monte Carlo samples behind a stored sigma
CODES    = 8


@dataclass(frozen=True)
class Sigma:
    sigma_mv: float
    code:     int
    run:      str

    @property
    def target_mv(self):
        return FLOOR_MV + 3.0 * self.sigma_mv


def _fail(label, message):
    raise SizesError(f"{label}: {message}")


def _code(label, key, value):
    if isinstance(value, bool) or not isinstance(value, int) or not 0 <= value < CODES:
        _fail(label, f"{key} = {json.dumps(value)} is not a trim code from 0 to {CODES - 1}")
    return value


def _table(label, table, key, corners):
    """A section that holds one entry per corner of the kit, and nothing else."""
    section, _, name = key.partition(".")
    body = table.get(section)
    if name:
        body = body.get(name) if isinstance(body, dict) else None
    if body is None:
        _fail(label, f"{key} is missing")
    if not isinstance(body, dict):
        _fail(label, f"{key} is not a JSON object")
    for corner in body:
        if corner not in corners:
            _fail(label, f"{key}.{corner} is not a corner of the kit "
                         f"(known: {', '.join(corners)})")
    for corner in corners:
        if corner not in body:
            _fail(label, f"{key}.{corner} is missing")
    return body


# ------------------------------------------------------------------------------
# Margin sigmas
# ------------------------------------------------------------------------------

# An estimate is refused: each corner's sigma must name the trim bench's
# Monte Carlo run at that corner, with at least SAMPLES samples.
def sigmas(table, kit_name, label):
    kit = kits.load(kit_name)
    body = _table(label, table, "margin.corners", kit.CORNERS)
    result = {}
    for corner in kit.CORNERS:
        key = f"margin.corners.{corner}"
        entry = body[corner]
        if not isinstance(entry, dict):
            _fail(label, f"{key} is not a JSON object")
        sigma = entry.get("sigma_mv")
        if isinstance(sigma, bool) or not isinstance(sigma, (int, float)) \
                or not math.isfinite(sigma) or sigma <= 0:
            _fail(label, f"{key}.sigma_mv = {json.dumps(sigma)} is not a positive number")
        if "code" not in entry:
            _fail(label, f"{key}.code is missing")
        code = _code(label, f"{key}.code", entry["code"])
        run = entry.get("run")
        if not isinstance(run, str):
            _fail(label, f"{key} names no Monte Carlo run in its run entry")
        samples = re.search(r"--samples\s+(\d+)", run)
        at = re.search(r"--corner\s+(\S+)", run)
        if not re.match(r"signoff sim \S+ trim\b", run) or samples is None or at is None:
            _fail(label, f"{key}.run is not a signoff sim run of the trim bench "
                         f"with --samples and --corner")
        if int(samples.group(1)) < SAMPLES:
            _fail(label, f"{key}.run has {samples.group(1)} samples, under {SAMPLES}")
        if at.group(1).rstrip(",") != corner:
            _fail(label, f"{key}.run was made at {at.group(1).rstrip(',')}, not at {corner}")
        result[corner] = Sigma(float(sigma), code, run)
    return result


# ------------------------------------------------------------------------------
# Trim codes
# ------------------------------------------------------------------------------

def codes(table, kit_name, label):
    kit = kits.load(kit_name)
    body = _table(label, table, "trim", kit.CORNERS)
    return {corner: _code(label, f"trim.{corner}", body[corner]) for corner in kit.CORNERS}


# ------------------------------------------------------------------------------
# Deck table
# ------------------------------------------------------------------------------

def by_corner(kit_name, values, fallback):
    """A parameter expression that picks a value by the locked corner_id.

    An unknown corner_id gets fallback, which the benches refuse."""
    kit = kits.load(kit_name)
    text = f"{fallback:.6g}"
    for corner in reversed(list(kit.CORNERS.values())):
        text = f"corner_id == {corner.number} ? {values[corner.name]:.6g} : {text}"
    return "{" + text + "}"
