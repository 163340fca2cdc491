# ------------------------------------------------------------------------------
# sizes.py
# Device sizes file loader
# ------------------------------------------------------------------------------

import json
import math
from dataclasses import dataclass
from pathlib import Path

from . import kits

ROOT = Path(__file__).resolve().parents[1]

# Sections that every sizes file must hold
REQUIRED = {
    "cam_bit": ("pull_up", "pull_down", "access",
                "compare_bit", "compare_search", "reset"),
}

# Top-level keys that are not sections
HEADER = ("note", "kit")


class SizesError(Exception):
    pass


@dataclass(frozen=True)
class Size:
    w: float
    l: float


@dataclass
class Sizes:
    kit:      str
    path:     Path
    sections: dict
    other:    dict

    def __getitem__(self, section):
        return self.sections[section]


def default_path(kit_name):
    return ROOT / "sizes" / f"{kit_name}.json"


def shown(path):
    path = Path(path)
    try:
        return str(path.resolve().relative_to(ROOT))
    except ValueError:
        return str(path)


def _reject_constant(name):
    raise ValueError(f"{name} is not allowed")


def load(kit_name, path=None):
    kit = kits.load(kit_name)
    path = Path(path) if path is not None else default_path(kit.NAME)
    label = shown(path)

    def fail(message):
        raise SizesError(f"{label}: {message}")

    # Read and parse
    try:
        text = path.read_text()
    except FileNotFoundError:
        fail("file not found")
    except OSError as error:
        fail(f"cannot read ({error.strerror})")
    try:
        data = json.loads(text, parse_constant=_reject_constant)
    except ValueError as error:
        fail(f"not valid JSON ({error})")
    if not isinstance(data, dict):
        fail("top level is not a JSON object")

    # Kit
    if "kit" not in data:
        fail("kit is missing")
    if data["kit"] != kit.NAME:
        fail(f"kit = {json.dumps(data['kit'])} does not match {kit.NAME}")

    # Required sections
    for section, devices in REQUIRED.items():
        if section not in data:
            fail(f"{section} is missing")
        if not isinstance(data[section], dict):
            fail(f"{section} is not a JSON object")
        for device in devices:
            if device not in data[section]:
                fail(f"{section}.{device} is missing")

    # Device sections
    sections = {}
    other = {}
    for section, body in data.items():
        if section in HEADER:
            continue
        if section not in REQUIRED and not _holds_devices(body):
            other[section] = body
            continue
        sections[section] = {
            device: _size(fail, kit.BOUNDS, f"{section}.{device}", entry)
            for device, entry in body.items()
        }

    return Sizes(kit=kit.NAME, path=path, sections=sections, other=other)


def _holds_devices(body):
    return isinstance(body, dict) and any(
        isinstance(entry, dict) and ("w" in entry or "l" in entry)
        for entry in body.values()
    )


def _size(fail, bounds, key, entry):
    if not isinstance(entry, dict):
        fail(f"{key} is not a JSON object")

    values = {}
    for name, low, high in (("w", bounds.w_min, bounds.w_max),
                            ("l", bounds.l_min, bounds.l_max)):
        if name not in entry:
            fail(f"{key}.{name} is missing")
        value = entry[name]
        if isinstance(value, bool) or not isinstance(value, (int, float)) \
                or not math.isfinite(value):
            fail(f"{key}.{name} = {json.dumps(value)} is not a number")
        if value < low:
            fail(f"{key}.{name} = {json.dumps(value)} is below {low:g} um")
        if value > high:
            fail(f"{key}.{name} = {json.dumps(value)} is above {high:g} um")
        values[name] = float(value)

    return Size(**values)
