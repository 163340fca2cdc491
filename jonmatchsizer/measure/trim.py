# ------------------------------------------------------------------------------
# measure/trim.py
# Trim figures from the per-code runs of the trim bench
# ------------------------------------------------------------------------------

import math
import re
from dataclasses import dataclass, field

CODES = 8

# the code whose delay the steps are taken against
REFERENCE = 4

# printed by benches/trim.sp for each code, and once per run
PER_CODE = ("se_ps", "se_first_ps", "se_off_ps", "low_ps", "reserve_pl_ps", "reserve_ml_ps",
            "pass")
ONCE     = ("target_mv", "low_limit_ps", "stored_code", "miss_mv", "match_mv")

_LINE = re.compile(rf"^\s*({'|'.join(PER_CODE)})_(\d+)\s*=\s*(\S+)\s*$")
_ONE  = re.compile(rf"^\s*({'|'.join(ONCE)})\s*=\s*(\S+)\s*$")


class TrimError(ValueError):
    pass


@dataclass
class TrimRun:
    target:  float                  # mV
    limit:   float                  # ps, the low phase at the stored high share
    stored:  int                    # code stored for the corner
    table:   dict                   # code: {figure: value}
    margins: dict = field(default_factory=dict)    # miss_mv, match_mv at the stored code


def _number(text, name):
    try:
        value = float(text)
    except ValueError:
        raise TrimError(f"{name} = {text} is not a number") from None
    if not math.isfinite(value):
        raise TrimError(f"{name} = {text} is not a finite number")
    return value


def read(text, codes=range(CODES), margins=True):
    """Everything the bench printed for the codes asked for, each present and in range."""
    once = {}
    table = {}
    for line in text.splitlines():
        found = _ONE.match(line)
        if found:
            once[found.group(1)] = _number(found.group(2), found.group(1))
            continue
        found = _LINE.match(line)
        if found:
            name, code, value = found.group(1), int(found.group(2)), found.group(3)
            table.setdefault(code, {})[name] = _number(value, f"{name}_{code}")
    return check(once, table, codes, margins)


def check(once, table, codes, margins=True):
    needed = ["target_mv", "low_limit_ps", "stored_code"] + (["miss_mv", "match_mv"] if margins else [])
    for name in needed:
        if name not in once:
            raise TrimError(f"{name} is missing")
    for name in ("target_mv", "low_limit_ps"):
        if once[name] <= 0:
            raise TrimError(f"{name} = {once[name]:g} is not positive")
    stored = once["stored_code"]
    if stored != int(stored) or not 0 <= stored < CODES:
        raise TrimError(f"stored_code = {stored:g} is not a trim code from 0 to {CODES - 1}")
    for code in codes:
        entry = table.get(code, {})
        for name in PER_CODE:
            if name not in entry:
                raise TrimError(f"{name}_{code} is missing")
        for name in ("se_ps", "se_off_ps", "low_ps"):
            if entry[name] <= 0:
                raise TrimError(f"{name}_{code} = {entry[name]:g} is not positive")
        if entry["pass"] not in (0.0, 1.0):
            raise TrimError(f"pass_{code} = {entry['pass']:g} is neither 0 nor 1")
    return TrimRun(target=once["target_mv"], limit=once["low_limit_ps"], stored=int(stored),
                   table={code: table[code] for code in codes},
                   margins={name: once[name] for name in ("miss_mv", "match_mv") if margins})


def passes(entry):
    """Whether both copies decided right with the target offset."""
    return entry["pass"] == 1.0


def reserve(entry):
    """Time from the later of the two sense nodes' resets to CLK falling."""
    return min(entry["reserve_pl_ps"], entry["reserve_ml_ps"])


def fits(entry, limit):
    """Whether CLK falling to PERR with the latch's set-up fits the low phase."""
    return entry["low_ps"] <= limit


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


def chosen_code(decisions):
    """Least code whose decisions met the target, CODES when none did."""
    for code, met in enumerate(decisions):
        if met:
            return code
    return CODES


def figures(text):
    run = read(text)
    delays = [run.table[code]["se_ps"] for code in range(CODES)]
    stored = run.table[run.stored]
    return {"codes": rising_codes(delays),
            "step_pct": step_pct(delays),
            "code": chosen_code([passes(run.table[code]) for code in range(CODES)]),
            "reserve_ps": min(reserve(run.table[code]) for code in range(CODES)),
            "se_ps": stored["se_ps"],
            "se_off_ps": stored["se_off_ps"],
            "low_ps": stored["low_ps"],
            "low_slack_ps": run.limit - stored["low_ps"],
            "miss_mv": run.margins["miss_mv"],
            "match_mv": run.margins["match_mv"],
            "margin_mv": min(run.margins["miss_mv"], run.margins["match_mv"])}
