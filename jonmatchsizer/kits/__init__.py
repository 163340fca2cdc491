# ------------------------------------------------------------------------------
# kits/__init__.py
# Process kit lookup
# ------------------------------------------------------------------------------

import importlib
from dataclasses import dataclass

KNOWN = ("sky130", "ihp-sg13g2")

_MODULES = {
    "sky130":     "sky130",
    "ihp-sg13g2": "sg13g2",
}


class KitError(Exception):
    pass


@dataclass(frozen=True)
class Bounds:
    w_min: float
    w_max: float
    l_min: float
    l_max: float


@dataclass(frozen=True)
class Corner:
    name:     str
    vdd:      float
    temp:     float
    section:  str
    passives: str
    number:   int


def load(name):
    if name not in _MODULES:
        raise KitError(f"unknown kit '{name}' (known: {', '.join(KNOWN)})")
    return importlib.import_module(f"{__name__}.{_MODULES[name]}")
