# ------------------------------------------------------------------------------
# netlist/pargen.py
# Parity tree with write/search select
# ------------------------------------------------------------------------------

from .cam import place, shell, table_keys

CELL = "par_gen"
BITS = 8

PORTS = tuple(f"SD{bit}" for bit in range(BITS)) + tuple(f"WD{bit}" for bit in range(BITS)) \
    + ("SRCH", "P", "VDD", "VSS")


def _inverter(name, data_in, data_out, size):
    return (
        (f"{name}p", "p", data_out, data_in, "VDD", "VDD", f"{size}_p"),
        (f"{name}n", "n", data_out, data_in, "VSS", "VSS", f"{size}_n"),
    )


# out = not (a0 b0 + a1 b1). The b inputs take the NMOS at the output end of
# each stack and the PMOS pair at the output side, so they are the late ones.
def _aoi22(name, a0, b0, a1, b1, data_out, size):
    return (
        (f"{name}n0", "n", data_out, b0, f"{name}_s0", "VSS", f"{size}_n"),
        (f"{name}n1", "n", f"{name}_s0", a0, "VSS", "VSS", f"{size}_n"),
        (f"{name}n2", "n", data_out, b1, f"{name}_s1", "VSS", f"{size}_n"),
        (f"{name}n3", "n", f"{name}_s1", a1, "VSS", "VSS", f"{size}_n"),
        (f"{name}p0", "p", f"{name}_m", a0, "VDD", "VDD", f"{size}_p"),
        (f"{name}p1", "p", f"{name}_m", b0, "VDD", "VDD", f"{size}_p"),
        (f"{name}p2", "p", data_out, a1, f"{name}_m", "VDD", f"{size}_p"),
        (f"{name}p3", "p", data_out, b1, f"{name}_m", "VDD", f"{size}_p"),
    )


# XOR of two nodes that come in both polarities: not (x y + xb yb)
def _xor(name, x, y, data_out, data_out_b, level):
    return _aoi22(f"{name}a", x, y, f"{x}B", f"{y}B", data_out, f"{level}_aoi") \
        + _inverter(f"{name}i", data_out, data_out_b, f"{level}_inv")


def _devices():
    rows = _inverter("sel", "SRCH", "SRCHB", "select")

    # SRCH mux of each bit, inverting, so XB{bit} is formed first
    for bit in range(BITS):
        rows += _aoi22(f"m{bit}", "SRCH", f"SD{bit}", "SRCHB", f"WD{bit}", f"X{bit}B", "mux_aoi")
        rows += _inverter(f"m{bit}i", f"X{bit}B", f"X{bit}", "mux_inv")

    # The tree's last inverter gives the XNOR of the eight bits, which is
    # their parity with the valid bit's 1.
    for pair in range(4):
        rows += _xor(f"a{pair}", f"X{2 * pair}", f"X{2 * pair + 1}", f"A{pair}", f"A{pair}B", "xor1")
    for pair in range(2):
        rows += _xor(f"b{pair}", f"A{2 * pair}", f"A{2 * pair + 1}", f"B{pair}", f"B{pair}B", "xor2")
    rows += _aoi22("ca", "B0", "B1", "B0B", "B1B", "C", "xor3_aoi")
    rows += _inverter("ci", "C", "P", "xor3_inv")
    return rows


#   name     type  drain    gate     source   bulk   size
DEVICES = _devices()

INTERNAL = tuple(dict.fromkeys(
    net for row in DEVICES for net in row[2:6] if net not in PORTS))


def size_keys():
    return table_keys(DEVICES)


def build(sizes):
    module = shell(CELL, PORTS, INTERNAL)
    place(module, DEVICES, sizes[CELL])
    return module
