# ------------------------------------------------------------------------------
# netlist/readback.py
# Minimal SPICE subcircuit reader
# ------------------------------------------------------------------------------

import re
from dataclasses import dataclass, field
from pathlib import Path

PARAMETER = re.compile(r"(\w+)\s*=\s*('[^']*'|\"[^\"]*\"|\S+)")

SUFFIXES = {
    "t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3,
    "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15,
}


class ReadbackError(Exception):
    pass


@dataclass
class Device:
    name:   str
    nets:   tuple
    model:  str
    params: dict


@dataclass
class Subckt:
    name:    str
    ports:   tuple
    devices: list = field(default_factory=list)

    def device(self, name):
        for device in self.devices:
            if device.name.lower() == name.lower():
                return device
        raise KeyError(name)


def number(text):
    text = text.strip("'\"").lower()
    match = re.fullmatch(r"([-+]?[\d.]+(?:e[-+]?\d+)?)(meg|[tgkmunpf])?", text)
    if not match:
        raise ReadbackError(f"not a plain number: {text}")
    value = float(match.group(1))
    return value * SUFFIXES[match.group(2)] if match.group(2) else value


def _statements(text):
    statements = []
    for line in text.splitlines():
        line = line.split("$", 1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not statements:
                raise ReadbackError("continuation line before any statement")
            statements[-1] += " " + line[1:]
        else:
            statements.append(line.strip())
    return statements


def parse(text):
    cells = {}
    current = None

    for statement in _statements(text):
        head = statement.split()[0].lower()

        if head == ".subckt":
            if current is not None:
                raise ReadbackError(f"nested .subckt in {current.name}")
            words = statement.split()
            if len(words) < 2:
                raise ReadbackError(".subckt without a name")
            ports = tuple(word for word in words[2:] if "=" not in word)
            current = Subckt(name=words[1], ports=ports)

        elif head == ".ends":
            if current is None:
                raise ReadbackError(".ends without .subckt")
            cells[current.name] = current
            current = None

        elif head.startswith("x") and current is not None:
            first = PARAMETER.search(statement)
            split = first.start() if first else len(statement)
            positional = statement[:split].split()
            if len(positional) < 3:
                raise ReadbackError(f"short instance line: {statement}")
            params = {
                key.lower(): value.strip("'\"")
                for key, value in PARAMETER.findall(statement[split:])
            }
            current.devices.append(Device(
                name=positional[0],
                nets=tuple(positional[1:-1]),
                model=positional[-1],
                params=params,
            ))

    if current is not None:
        raise ReadbackError(f".subckt {current.name} has no .ends")
    return cells


def read(path):
    return parse(Path(path).read_text())
