# ------------------------------------------------------------------------------
# measure/trim.py
# Trim figures from the per-code SE delays and margins
# ------------------------------------------------------------------------------

import math
import re

CODES = 8

# the code whose delay the steps are taken against
REFERENCE = 4

# printed by benches/trim.sp for each code
_LINE = re.compile(r"^\s*(se_ps|se_first_ps|se_off_ps|miss_mv|match_mv)_(\d+)\s*=\s*(\S+)\s*$")
_TARGET = re.compile(r"^\s*target_mv\s*=\s*(\S+)\s*$")


class TrimError(ValueError):
    pass


def _number(text, name):
    try:
        value = float(text)
    except ValueError:
        raise TrimError(f"{name} = {text} is not a number") from None
    if not math.isfinite(value):
        raise TrimError(f"{name} = {text} is not a finite number")
    return value


def read(text, codes=range(CODES)):
    """Target and per-code figures from the bench's output, for the codes asked for."""
    target = None
    table = {}
    for line in text.splitlines():
        found = _TARGET.match(line)
        if found:
            target = _number(found.group(1), "target_mv")
            continue
        found = _LINE.match(line)
        if found:
            name, code, value = found.group(1), int(found.group(2)), found.group(3)
            table.setdefault(code, {})[name] = _number(value, f"{name}_{code}")
    return check(target, table, codes)


def check(target, table, codes):
    """The target and the figures of the codes asked for, each present and in range."""
    if target is None:
        raise TrimError("target_mv is missing")
    if target <= 0:
        raise TrimError(f"target_mv = {target:g} is not positive")
    for code in codes:
        for name in ("se_ps", "miss_mv", "match_mv"):
            if name not in table.get(code, {}):
                raise TrimError(f"{name}_{code} is missing")
        if table[code]["se_ps"] <= 0:
            raise TrimError(f"se_ps_{code} = {table[code]['se_ps']:g} is not positive")
    return target, {code: table[code] for code in codes}


def margin(entry):
    """The decision margin of a code: the smaller of its two sides."""
    return min(entry["miss_mv"], entry["match_mv"])


def rising_codes(delays):
    """Code 0, and every code whose delay is above the one below it."""
    if len(delays) != CODES:
        raise TrimError(f"{len(delays)} delays for {CODES} codes")
    return 1 + sum(1 for low, high in zip(delays, delays[1:]) if high > low)


def step_pct(delays):
    """Largest step between neighbouring codes, in % of the delay at the reference code."""
    if len(delays) != CODES:
        raise TrimError(f"{len(delays)} delays for {CODES} codes")
    steps = [abs(high - low) for low, high in zip(delays, delays[1:])]
    return 100.0 * max(steps) / delays[REFERENCE]


def chosen_code(margins, target):
    """Least code whose margin reaches the target, CODES when none does."""
    for code, value in enumerate(margins):
        if value >= target:
            return code
    return CODES


def figures(text):
    target, table = read(text)
    delays = [table[code]["se_ps"] for code in range(CODES)]
    margins = [margin(table[code]) for code in range(CODES)]
    return {"codes": rising_codes(delays),
            "step_pct": step_pct(delays),
            "code": chosen_code(margins, target)}
