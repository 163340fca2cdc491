# ------------------------------------------------------------------------------
# equations.py
# First-order model of the word row
# ------------------------------------------------------------------------------

import math
from dataclasses import dataclass

FEMTO = 1e-15
MICRO = 1e-6


class ModelError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Device data
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Device:
    """Per-um data of one device type at one corner, in SI units."""
    idsat:  float      # A per um, |Vgs| = |Vds| = VDD
    stack:  float      # current of two in series over one
    vth:    float      # V
    vdsat:  float      # V
    cgate:  float      # F per um
    cdrain: float      # F per um, off, drain at VDD/2

    @classmethod
    def from_table(cls, table, name):
        keys = ("idsat_ua_per_um", "stack_ratio", "vth_v", "vdsat_v",
                "cgate_ff_per_um", "cdrain_ff_per_um")
        missing = [key for key in keys if key not in table]
        if missing:
            raise ModelError(f"{name}: device data lack {', '.join(missing)}")
        values = [table[key] for key in keys]
        if not all(isinstance(v, (int, float)) and math.isfinite(v) and v > 0 for v in values):
            raise ModelError(f"{name}: device data must be positive numbers")
        return cls(table["idsat_ua_per_um"] * MICRO, table["stack_ratio"], table["vth_v"],
                   table["vdsat_v"], table["cgate_ff_per_um"] * FEMTO,
                   table["cdrain_ff_per_um"] * FEMTO)


@dataclass(frozen=True)
class Corner:
    vdd:      float
    nmos:     Device
    pmos:     Device
    pmos_lvt: Device

    @classmethod
    def from_table(cls, vdd, table, name="device data"):
        for kind in ("nfet", "pfet", "pfet_lvt"):
            if kind not in table:
                raise ModelError(f"{name}: no {kind} entry")
        return cls(vdd, Device.from_table(table["nfet"], f"{name}.nfet"),
                   Device.from_table(table["pfet"], f"{name}.pfet"),
                   Device.from_table(table["pfet_lvt"], f"{name}.pfet_lvt"))


# ------------------------------------------------------------------------------
# Match line
# ------------------------------------------------------------------------------

def c_ml(corner, cells, compare_bit, compare_search, precharge, sense,
         wire_per_cell, low=0.0, high=None):
    """Match-line load over a swing from high down to low.

    Every cell puts both stored-bit drains on the line. The conducting stack's
    stored-bit device is on only while the line is below VDD - Vth, and then
    its inner node and its gate-to-channel capacitance follow the line. Over
    a swing these count for the share of the swing below VDD - Vth only. The
    sense loads the line with the gate of its low-threshold PMOS, likewise for
    the share of the swing below VDD - |Vth| of that device.
    """
    n = corner.nmos
    high = corner.vdd if high is None else high
    if high <= low:
        raise ModelError("the swing of the match line must fall")
    drains = 2.0 * n.cdrain * compare_bit
    inner = n.cdrain * (compare_bit + compare_search) + n.cgate * compare_bit
    reach = corner.vdd - n.vth
    share = max(0.0, min(high, reach) - low) / (high - low)
    per_cell = drains + share * inner + wire_per_cell
    precharge_drain = corner.pmos.cdrain * precharge
    # the sense PMOS has a channel only below VDD - |Vth|
    sense_reach = corner.vdd - corner.pmos_lvt.vth
    sense_share = max(0.0, min(high, sense_reach) - low) / (high - low)
    sense_gate = corner.pmos_lvt.cgate * sense * sense_share
    return cells * per_cell + precharge_drain + sense_gate


def stack_current(device, top, bottom):
    """Two devices in series, as the stack ratio of equal widths, widths in series."""
    width = 2.0 / (1.0 / top + 1.0 / bottom)
    return device.idsat * width * device.stack


# Exponent of the alpha-power law for the sense PMOS, between the square law
# and full velocity saturation
ALPHA = 1.5


# The sense's trip point is taken against a two-high stack of this width
# (um), the least width, and not against the sense's own reset stack, which
# the sizing widens until the sense PMOS can no longer pull X up against it.
TRIP_STACK = 0.42


def trip_current(corner):
    """Current of the trip point's reference stack, taken as saturated."""
    return corner.nmos.idsat * TRIP_STACK * corner.nmos.stack


def v_trip(corner, sense):
    """Line level at which the sense PMOS pulls X to half supply against the
    reference stack.

    The pass device has its full gate drive, so the sense device alone sets the
    PMOS current. The reference stack is saturated at half supply.
    """
    p, vdd = corner.pmos_lvt, corner.vdd
    pull_down = trip_current(corner)
    pull_up = p.idsat * sense
    if pull_down >= pull_up:
        raise ModelError("the sense PMOS cannot overcome the reference stack")
    drive = vdd - p.vth
    return drive - drive * (pull_down / pull_up) ** (1.0 / ALPHA)


def t_pre(corner, capacitance, precharge, start=0.0, end_share=0.95):
    """Saturation up to VDD - Vdsat, then the linear tail to end_share of VDD."""
    p, vdd = corner.pmos, corner.vdd
    current = p.idsat * precharge
    knee = vdd - p.vdsat
    saturated = capacitance * max(0.0, knee - start) / current
    # linear region: I = Isat u (2 - u) with u = Vds / Vdsat
    u_end = (1.0 - end_share) * vdd / p.vdsat
    u_start = min(1.0, (vdd - max(start, knee)) / p.vdsat)
    tail = capacitance * p.vdsat / (2.0 * current) * (
        math.log((2.0 - u_end) / u_end) - math.log((2.0 - u_start) / u_start))
    return saturated + tail


def t_miss(corner, capacitance, trip, compare_bit, compare_search, ramp=0.0):
    """One-miss discharge from VDD to the sense trip point, from the search line at 50 %.

    A gate driven by a ramp of length ramp starts late by about half of it.
    """
    current = stack_current(corner.nmos, compare_bit, compare_search)
    return capacitance * (corner.vdd - trip) / current + 0.5 * ramp


# ------------------------------------------------------------------------------
# Parity path
# ------------------------------------------------------------------------------

def tau(corner):
    """Logical-effort time unit: a unit inverter (n 1 um, p 2 um) driving its own input."""
    n, p, vdd = corner.nmos, corner.pmos, corner.vdd
    resistance = 0.5 * vdd / (n.idsat * 1.0)
    return resistance * (n.cgate * 1.0 + p.cgate * 2.0)


def t_err(corner, capacitance, match, parity, nand_p, nand_load, match_ramp=0.0):
    """Error-line discharge to VDD/2 through one stack, then the merging NAND's output.

    The NAND's output rises through the one PMOS (width nand_p) whose input
    fell, into nand_load, which holds every drain on the output. Each stage
    also waits for half of its input ramp: MATCH for the stack, and the error
    line, whose ramp is its full swing at the stack current, for the NAND.
    """
    n = corner.nmos
    current = stack_current(n, match, parity)
    line = capacitance * 0.5 * corner.vdd / current + 0.5 * match_ramp
    line_ramp = capacitance * corner.vdd / current
    nand = nand_load * 0.5 * corner.vdd / (corner.pmos.idsat * nand_p) + 0.5 * line_ramp
    return line + nand


def ramp(corner, capacitance, width, device="pmos"):
    """Full swing of a node at the saturation current of its driver."""
    driver = corner.pmos if device == "pmos" else corner.nmos
    return capacitance * corner.vdd / (driver.idsat * width)


# ------------------------------------------------------------------------------
# Energy
# ------------------------------------------------------------------------------

def energy(corner, switched):
    """Supply energy of lines charged once from the supply: sum of C VDD^2."""
    return sum(capacitance for capacitance in switched) * corner.vdd ** 2
