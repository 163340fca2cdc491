# ------------------------------------------------------------------------------
# word.py
# Word-row testbench for sizing and the hand model
# ------------------------------------------------------------------------------

import math
from dataclasses import dataclass
from pathlib import Path

import jinja2

ROWS      = 16
BITS      = 8
CYCLE     = 2.5e-9    # s, the search_cycle limit
SIMULATED = 3         # rows in the deck
DRAIN     = 20e-6     # A, the current that reads row C's match-line load
DECIDE    = 0.35e-9   # s after SE, when a copy's master node is read
RESET     = 0.10      # share of VDD that a sense node must fall to before CLK falls
ENCODER   = 0.42e-9   # s, the priority encoder's share of the high phase
TEMPLATE  = Path(__file__).with_name("word_row.sp.j2")

# Set-up of the PERR latch before CLK rises, which t_low includes. err_merge,
# which holds the latch, is not drawn yet; the figure is one transmission gate
# and one inverter at ss.
LATCH_SETUP = 50e-12

# ------------------------------------------------------------------------------
# Wiring of the drawn cells
# ------------------------------------------------------------------------------

# Pitch of the drawn cam_bit with the compare row at 0.61 um; the cell grows
# taller with that width
CELL_WIDTH = 2.73         # um, along the row (ML)
ROW_PITCH  = 5.59         # um, along the column (SL, error line)

# Sum of every coupling capacitance on the net in `signoff extract` of cam_bit,
# drawn with the compare row at 0.61 um. Re-read them when the cell is redrawn.
WIRE_ML_PER_CELL = 0.569e-15
WIRE_SL_PER_CELL = 1.305e-15

WIRE_ROW_PER_UM    = WIRE_ML_PER_CELL / CELL_WIDTH    # F per um
WIRE_COLUMN_PER_UM = WIRE_SL_PER_CELL / ROW_PITCH

# What the drawn cam_word adds to ML beyond its storage cells' own wiring
# (the periphery, the metal3 route past the parity cell to the sense, and the
# neighbours), and the whole wiring of PL, from `signoff extract` of cam_word
# at the committed sizes. The word deck takes the extracted row itself; these
# serve the hand model.
WIRE_ML_PERIPHERY = 5.57e-15
WIRE_PL_ROW       = 2.10e-15

# The error lines run down the sense column like SL, to the merging NAND4 in
# ctrl between rows 7 and 8. The outermost line of each half passes every row
# between its own and the middle, and takes two more pitches into ctrl.
ERROR_ROWS  = 4
ERROR_ROUTE = 2           # row pitches

# Offsets of the refinement's decision copies, as shares of the margin target
LEVELS = (0.5, 1.0, 1.5)

# One trim step of SE, as a share of its delay. The margin must hold with SE
# one step early, so the refinement's copies and one pair of the final run's
# take an SE that early.
TRIM_STEP = 0.10

# Offset bisection of the final run. The span covers the largest supply, so a
# miss margin at ff, where the line is fully discharged at SE, is measured
# and not cut at the span.
SPAN  = 2.0
STEPS = 12


class WordError(RuntimeError):
    pass


def parity(bits):
    return sum(bits) % 2


# ------------------------------------------------------------------------------
# Timing of the cycle
# ------------------------------------------------------------------------------

# The deck's clock is slower than the cycle limit, so that the slowest phase
# ends inside the run. The cycle figure comes from t_low and t_high.
@dataclass(frozen=True)
class Timing:
    period:   float = 4.0e-9
    high:     float = 0.33
    start:    float = 0.4e-9     # precharge settles before CLK falls
    edge:     float = 40e-12
    sl_delay: float = 0.42e-9    # CLK buffer, clocked gate and driver, either edge
    sl_edge:  float = 60e-12
    se_edge:  float = 60e-12
    se_off:   float = 0.25e-9    # SE falls after CLK rises, the latest se_drv may

    @property
    def t_fall(self):
        return self.start

    @property
    def t_rise(self):
        return self.start + (1.0 - self.high) * self.period

    def sl_start(self, clock):
        """Start of the search-line ramp that a CLK edge at clock launches."""
        return clock + self.sl_delay - self.sl_edge / 2.0

    @property
    def pre_on(self):
        """PCB starts to fall after CLK rises, once the search lines are low."""
        return self.sl_delay + self.sl_edge / 2.0


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def _bit_ports(bits):
    ports = []
    for index in range(bits):
        ports += ["vdd", "vdd", f"sl{index}", f"slb{index}"]
    ports += ["vdd", "vdd", "slv", "slbv", "vdd", "vdd", "slp", "slbp"]
    return " ".join(ports)


def search_word(bits):
    return tuple((index + 1) % 2 for index in range(bits))


def _search_lines(bits):
    """Each line's level in the first search and in the second, which searches
    row A's word: bit 0 and the search parity change."""
    lines = []
    for index, bit in enumerate(search_word(bits)):
        second = bit ^ 1 if index == 0 else bit
        lines.append({"name": f"sl{index}", "high": bit == 1, "next": second == 1})
        lines.append({"name": f"slb{index}", "high": bit == 0, "next": second == 0})
    search_parity = parity(search_word(bits) + (1,))
    lines.append({"name": "slv", "high": True, "next": True})
    lines.append({"name": "slbv", "high": False, "next": False})
    lines.append({"name": "slp", "high": search_parity == 1, "next": search_parity == 0})
    lines.append({"name": "slbp", "high": search_parity == 0, "next": search_parity == 1})
    return lines


def _stored(bits, clean=False):
    """Row A misses by the far-end bit only, row B matches with its parity inverted
    (or correct, when clean), row C matches with a correct parity."""
    search = list(search_word(bits))
    row_a = list(search)
    row_a[0] ^= 1
    return {
        "a": row_a + [1, parity(row_a + [1])],
        "b": search + [1, parity(search + [1]) ^ (0 if clean else 1)],
        "c": search + [1, parity(search + [1])],
    }


def miss_line(bits):
    """The search line that turns on row A's conducting stack."""
    return "sl0" if search_word(bits)[0] == 1 else "slb0"


def _initial(vdd, bits, names, clean=False, joint="."):
    states = []
    cells = [f"xb{index}" for index in range(bits)] + ["xv", "xp"]
    for row, stored in _stored(bits, clean).items():
        if row not in names:
            continue
        for cell, bit in zip(cells, stored):
            high, low = (vdd, 0.0) if bit else (0.0, vdd)
            states.append(f"v(x{row}.{cell}{joint}q)={high:g} v(x{row}.{cell}{joint}qb)={low:g}")
        states.append(f"v(x{row}.ml)={vdd:g} v(x{row}.pl)={vdd:g}")
    states.append(f"v(err)={vdd:g}")
    return "\n+ ".join(states)


@dataclass
class Loads:
    c_sl:       float
    c_ml_wire:  float
    c_err_rows: float
    c_err_wire: float
    c_pl_wire:  float = WIRE_PL_ROW
    c_perr:     float = 4e-15


def error_wire(rows_per_line, rows=ROWS):
    """Length of the longest error line in um, from the array's edge to ctrl."""
    if rows_per_line < 1:
        raise WordError(f"an error line needs at least one row, not {rows_per_line}")
    return (max(rows_per_line, math.ceil(rows / 2)) + ERROR_ROUTE) * ROW_PITCH


def loads(corner, sizes, bits=BITS, rows=ROWS, simulated=SIMULATED, error_rows=ERROR_ROWS):
    """Capacitance of the rows not simulated, from the device data, and the wires."""
    search = sizes["cam_bit"]["compare_search"]["w"]
    c_sl = max(0, rows - simulated) * corner.nmos.cgate * search + rows * WIRE_SL_PER_CELL
    c_ml_wire = (bits + 1) * WIRE_ML_PER_CELL + WIRE_ML_PERIPHERY

    # error line; each row's two fingers of the line-side device share one drain
    per_line = min(error_rows, rows)
    drain = sizes["perr_gate"]["parity"]["w"] / 2.0
    c_err_rows = max(0, per_line - simulated) * corner.nmos.cdrain * drain
    c_err_wire = WIRE_COLUMN_PER_UM * error_wire(per_line, rows)
    return Loads(c_sl, c_ml_wire, c_err_rows, c_err_wire)


def high_phase(sizes):
    """High phase before the second search: the stored share of the cycle limit."""
    clock = sizes.get("clock") if isinstance(sizes, dict) else None
    share = clock.get("high_share") if isinstance(clock, dict) else None
    if isinstance(share, bool) or not isinstance(share, (int, float)) or not 0 < share < 1:
        raise WordError(f"clock.high_share = {share!r} is not a share of the cycle")
    return share * CYCLE


def deck(header, netlists, vdd, sizes, corner, se_delay, target, timing=Timing(),
         bits=BITS, rows=ROWS, final=False, error_rows=ERROR_ROWS, clean=False,
         extracted=False):
    """Text of the word-row deck for one candidate.

    se_delay runs from CLK falling to SE at 50 %. Row A misses by one bit and
    row B matches; a second search after the stored high phase searches row
    A's word, so row A must match straight after its miss. A refinement deck
    carries decision copies at fixed shares of the margin target; a final deck
    adds row C, which reads the match-line load, and bisects one copy's offset
    on each side. With extracted rows the netlists are the flat extractions of
    cam_word and ml_sense, whose wiring replaces the deck's line wires.
    """
    # row C matches with a good parity, so its stack joins the error line as in
    # an array where other rows match; the final deck also drains its ML
    names = ("a", "b", "c")
    load = loads(corner, sizes, bits, rows, simulated=len(names), error_rows=error_rows)
    t_se = timing.t_fall + se_delay - timing.se_edge / 2.0
    t_early = t_se - TRIM_STEP * se_delay
    t_rise = timing.t_rise
    t_fall2 = t_rise + high_phase(sizes)
    t_rise2 = t_fall2 + CYCLE - high_phase(sizes)
    # MATCH_H of the second search must hold its match by the time the
    # encoder has to start in the next high phase
    t_held = t_rise2 + high_phase(sizes) - ENCODER
    joint = "_" if extracted else "."
    if final:
        copies = [{"name": "fa", "row": "xa", "sign": "+", "offset": "v(offa)", "se": "se"},
                  {"name": "fb", "row": "xb", "sign": "-", "offset": "v(offb)", "se": "se"},
                  {"name": "ea", "row": "xa", "sign": "+", "offset": "v(offea)", "se": "see"},
                  {"name": "eb", "row": "xb", "sign": "-", "offset": "v(offeb)", "se": "see"}]
    else:
        copies = []
        for index, level in enumerate(LEVELS):
            offset = f"{level * target:.4f}"
            copies.append({"name": f"cm{index}", "row": "xa", "sign": "+", "offset": offset,
                           "se": "see"})
            copies.append({"name": f"cb{index}", "row": "xb", "sign": "-", "offset": offset,
                           "se": "see"})

    environment = jinja2.Environment(undefined=jinja2.StrictUndefined, keep_trailing_newline=True)
    template = environment.from_string(TEMPLATE.read_text())
    return template.render(
        header=header, netlists=[str(path) for path in netlists], vdd=vdd,
        t_fall=timing.t_fall, t_rise=t_rise, t_fall2=t_fall2, edge=timing.edge,
        t_pre_on=t_rise + timing.pre_on,
        t_se=t_se, t_se_off=t_rise + timing.se_off, se_edge=timing.se_edge, t_early=t_early,
        t_se2=t_fall2 + se_delay - timing.se_edge / 2.0,
        t_sl=timing.sl_start(timing.t_fall), t_sl_off=timing.sl_start(t_rise),
        t_sl2=timing.sl_start(t_fall2), t_sl_off2=timing.sl_start(t_rise2),
        sl_edge=timing.sl_edge,
        search_lines=_search_lines(bits), c_sl=f"{load.c_sl:.4e}",
        rows=[{"name": row, "instance": f"x{row}"} for row in names],
        final=final, row_c="xc", drain_current=DRAIN, t_drain=timing.t_fall + 0.1e-9,
        bit_ports=_bit_ports(bits), extracted=extracted, joint=joint,
        c_ml_wire=f"{load.c_ml_wire:.4e}", c_pl_wire=f"{load.c_pl_wire:.4e}",
        initial=_initial(vdd, bits, names, clean, joint), clean=clean,
        c_err_rows=f"{load.c_err_rows:.4e}", c_err_wire=f"{load.c_err_wire:.4e}",
        c_perr=f"{load.c_perr:.4e}", reset_level=RESET * vdd,
        copies=copies, bisect=final, span=SPAN, steps=STEPS,
        t_decided=t_se + timing.se_edge + DECIDE,
        t_decided_early=t_early + timing.se_edge + DECIDE, probe_line=miss_line(bits), row_a="xa",
        step_time=20e-12, t_energy=t_fall2, t_rise2=t_rise2,
        t_pre_on2=t_rise2 + timing.pre_on, t_se_off2=t_rise2 + timing.se_off,
        t_held=t_held, t_stop=t_held + 50e-12,
    )


# ------------------------------------------------------------------------------
# Results
# ------------------------------------------------------------------------------

@dataclass
class WordResult:
    figures:    dict
    margin:     float          # V, smaller side with SE one trim step early
    miss_side:  float          # V, with SE as sized (final run only)
    match_side: float
    t_low:      float          # s
    t_high:     float          # s
    energy:     float          # J of the simulated cycle
    early_miss:  float = math.nan
    early_match: float = math.nan


def _levels(figures, prefix, vdd, target, want_high):
    """Largest share of the target at which every copy up to it decides as its row should."""
    largest = 0.0
    for index, level in enumerate(LEVELS):
        name = f"d_{prefix}{index}"
        if name not in figures:
            raise WordError(f"the word deck printed no {name}")
        if (figures[name] > vdd / 2.0) != want_high:
            break
        largest = level * target
    return largest


def result(figures, vdd, se_delay, target, encoder=ENCODER, final=False):
    need = ["vtrip", "miss_ps", "latch_ps", "parity_ps", "mlpre_ps", "pre_ps", "errpre_ps",
            "reset_ml_ps", "reset_pl_ps", "energy_fj"]
    if final:
        need += ["cml_ff", "miss_mv", "match_mv", "early_miss_mv", "early_match_mv",
                 "d_fa", "d_fb", "d_ea", "d_eb"]
    missing = [name for name in need if name not in figures]
    if missing:
        raise WordError(f"the word deck printed no {', '.join(missing)}")
    for name in need:
        if not math.isfinite(figures[name]):
            raise WordError(f"the word deck printed {name} = {figures[name]}")

    # row A misses, so its copies must hold a miss (OUT_H low); row B must hold a match
    def side(figure, decided, want_high):
        # the first run has every offset at 0; a wrong decision there is a negative margin
        right = (figures[decided] > vdd / 2.0) == want_high
        return figures[figure] * 1e-3 if right else -1.0

    if final:
        miss_side = side("miss_mv", "d_fa", False)
        match_side = side("match_mv", "d_fb", True)
        early_miss = side("early_miss_mv", "d_ea", False)
        early_match = side("early_match_mv", "d_eb", True)
    else:
        miss_side = match_side = math.nan
        early_miss = _levels(figures, "cm", vdd, target, want_high=False)
        early_match = _levels(figures, "cb", vdd, target, want_high=True)
    t_low = se_delay + (figures["latch_ps"] + figures["parity_ps"]) * 1e-12 + LATCH_SETUP
    # the high phase ends once the lines are back and the senses of row A,
    # which missed, are reset
    t_high = max(figures["mlpre_ps"] * 1e-12, figures["errpre_ps"] * 1e-12,
                 figures["reset_ml_ps"] * 1e-12, figures["reset_pl_ps"] * 1e-12, encoder)
    return WordResult(figures, min(early_miss, early_match), miss_side, match_side,
                      t_low, t_high, figures["energy_fj"] * 1e-15, early_miss, early_match)


def cycle(word, high):
    return max(word.t_high / high, word.t_low / (1.0 - high))


# High shares that the clock may take, in steps of 0.01
SHARES = tuple(round(0.20 + 0.01 * step, 2) for step in range(41))


def balanced_share(results):
    """High share of the clock that gives the shortest cycle over every result.

    Each result holds its own phases, so the worst of them sets the cycle at
    each share. Of equal cycles the first share wins.
    """
    if not results:
        raise WordError("no word result to balance the clock on")
    best_share, best_cycle = None, math.inf
    for share in SHARES:
        longest = max(cycle(result, share) for result in results)
        if longest < best_cycle:
            best_share, best_cycle = share, longest
    return best_share, best_cycle
