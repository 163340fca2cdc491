# ------------------------------------------------------------------------------
# refine.py
# ngspice refinement of the word-row widths
# ------------------------------------------------------------------------------

import copy
import json
import math
import threading
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from scipy.optimize import differential_evolution

from .. import kits, netlist, spice
from ..netlist import errload
from . import drawn, word

CYCLE_LIMIT  = word.CYCLE
# MATCH to PERR at the latch input on the drawn row. The parity_after_match
# row allows 200 ps; 20 ps of it are kept for the wiring of err_merge.
PARITY_LIMIT = 180e-12
GRID         = 0.01      # um, the layout grid of a width

# Widths that the refinement moves: section, devices, least, greatest (um).
# The layout draws the compare row at one width, so the two compare devices
# and the reset device that shares their row move together. The compare row
# sets the row's height, and the greatest widths of the sense and error-gate
# devices are the most that the drawn cells hold at its least width here,
# 0.56 um. The sense draws its reset stack and its two return-to-zero PMOS
# drivers in two fingers, and perr_gate its two devices, hence their least
# widths. The NAND4 that merges the error lines and the lines' precharge
# belong to err_merge, which is not drawn yet. They are sized here, because
# the NAND4's PMOS sets how soon PERR follows a falling error line and the
# precharge sets the high phase.
VARIABLES = (
    ("ml_pre",    ("ml",),                                    0.42, 3.00),
    ("ml_pre",    ("pl",),                                    0.42, 1.50),
    ("cam_bit",   ("compare_bit", "compare_search", "reset"), 0.56, 0.64),
    ("ml_sense",  ("sense_p",),                               1.00, 3.80),
    ("ml_sense",  ("pass_p",),                                1.00, 3.15),
    ("ml_sense",  ("reset_n",),                               0.84, 1.04),
    ("ml_sense",  ("out_p",),                                 1.00, 3.15),
    ("ml_sense",  ("miss_p",),                                1.00, 3.15),
    ("perr_gate", ("match",),                                 0.84, 4.65),
    ("perr_gate", ("parity",),                                0.84, 4.65),
    ("perr_merge", ("nand_p",),                               0.84, 4.00),
    ("perr_merge", ("precharge",),                            0.84, 3.00),
)
SE_BOUNDS = (0.8e-9, 1.5e-9)    # CLK falling to SE at 50 %


class RefineError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Candidates
# ------------------------------------------------------------------------------

@dataclass
class Candidate:
    widths:    tuple
    se_delay:  float
    word:      object = None
    objective: float = math.inf
    feasible:  bool = False
    reason:    str = ""
    extra:     dict = field(default_factory=dict)


def quantise(vector):
    widths = tuple(round(value / GRID) * GRID for value in vector[:len(VARIABLES)])
    se_delay = round(vector[len(VARIABLES)] / 1e-12) * 1e-12
    return widths, se_delay


def apply(base, widths):
    sizes = copy.deepcopy(base)
    for (section, devices, _, _), width in zip(VARIABLES, widths):
        for device in devices:
            sizes[section][device]["w"] = round(width, 3)
    return sizes


def judge(candidate, target, high, limit=CYCLE_LIMIT):
    """Objective energy times cycle; candidates short of the margin, the cycle or the
    parity delay fail. With high None the cycle is taken at the share that balances
    the candidate's two phases."""
    result = candidate.word
    if high is None:
        high, cycle = word.balanced_share([result])
    else:
        cycle = word.cycle(result, high)
    parity = result.figures.get("parity_ps", 0.0) * 1e-12
    candidate.extra["cycle"] = cycle
    candidate.extra["parity"] = parity
    if result.margin < target:
        candidate.feasible = False
        candidate.reason = f"margin {result.margin * 1e3:.1f} mV under {target * 1e3:.1f} mV"
    elif parity > PARITY_LIMIT:
        candidate.feasible = False
        candidate.reason = f"MATCH to PERR {parity * 1e12:.1f} ps over {PARITY_LIMIT * 1e12:.0f} ps"
    elif cycle > limit:
        candidate.feasible = False
        candidate.reason = f"cycle {cycle * 1e9:.3f} ns over {limit * 1e9:.3f} ns"
    else:
        candidate.feasible = True
        candidate.reason = ""
    candidate.objective = result.energy * cycle
    return candidate


# Objective unit: 1 pJ times 1 ns. Feasible words score about 1 to 10, far
# under the penalty floor.
UNIT    = 1e-21
PENALTY = 1e3


def penalised(candidate, target, high, limit=CYCLE_LIMIT):
    """Scalar for the optimiser: infeasible candidates rank behind every feasible one."""
    if candidate.word is None:
        return 1e3 * PENALTY
    score = candidate.objective / UNIT
    if candidate.feasible:
        return min(score, PENALTY)
    shortfall = max(0.0, target - candidate.word.margin) / target
    overrun = max(0.0, candidate.extra.get("cycle", 0.0) - limit) / 1e-10
    overrun += max(0.0, candidate.extra.get("parity", 0.0) - PARITY_LIMIT) / 1e-11
    return PENALTY * (1.0 + shortfall + overrun) + score


def best(candidates):
    """Least objective among feasible candidates; the first of equals wins."""
    chosen = None
    for candidate in candidates:
        if not candidate.feasible:
            continue
        if chosen is None or candidate.objective < chosen.objective:
            chosen = candidate
    if chosen is None:
        raise RefineError("no candidate met the margin target, the parity delay and the cycle limit")
    return chosen


# ------------------------------------------------------------------------------
# Evaluation
# ------------------------------------------------------------------------------

# Hdl21 elaboration keeps module state, so netlists are written one set at a time
_NETLISTS = threading.Lock()


def _netlists(kit_name, folder, sizes, bits):
    """The cell netlists of one set of sizes, written into a run folder."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    sizes_path = folder / "sizes.json"
    sizes_path.write_text(json.dumps(sizes, indent=2))
    with _NETLISTS:
        return netlist.write(kit_name, folder / "netlist", sizes_path, bits=bits)


def _drawn_row(kit_name, folder, sizes, bits):
    """The netlists that the word deck includes: the word row and its sense as
    drawn and extracted at these sizes, the error line's load and the trip
    point's reference."""
    folder = Path(folder)
    paths = {path.stem: path for path in _netlists(kit_name, folder, sizes, bits)}
    extracted = drawn.row(kit_name, folder / "sizes.json", folder / "netlist", folder)
    return [extracted[cell] for cell in drawn.CELLS] + [paths[errload.CELL], paths[errload.TRIP]]


class Evaluator:
    """Runs candidates, one run folder per worker thread, and keeps every result."""

    def __init__(self, kit_name, corner_name, base, corner, folder, target, high,
                 budget, progress=print, bits=word.BITS, words=word.ROWS):
        self.kit = kits.load(kit_name)
        self.corner_name = corner_name
        self.vdd = self.kit.CORNERS[corner_name].vdd
        self.header = spice.header(kit_name, corner_name)
        self.base = base
        self.corner = corner
        self.folder = Path(folder)
        self.target = target
        self.high = high
        self.budget = budget
        self.progress = progress
        self.bits = bits
        self.words = words
        self.candidates = []
        self.cache = {}
        self._lock = threading.Lock()
        self._local = threading.local()
        self._workers = 0

    def _worker_folder(self):
        if not hasattr(self._local, "folder"):
            with self._lock:
                self._local.folder = self.folder / f"worker{self._workers}"
                self._workers += 1
        return self._local.folder

    def run(self, widths, se_delay):
        key = (widths, se_delay)
        with self._lock:
            if key in self.cache:
                return self.cache[key]
            if len(self.candidates) >= self.budget:
                raise RefineError(f"the evaluation budget of {self.budget} is spent")
            candidate = Candidate(widths, se_delay)
            self.candidates.append(candidate)
            self.cache[key] = candidate
            count = len(self.candidates)

        folder = self._worker_folder()
        sizes = apply(self.base, widths)
        try:
            paths = _drawn_row(self.kit.NAME, folder, sizes, self.bits)
            text = word.deck(self.header, paths, self.vdd, sizes, self.corner,
                             se_delay, self.target, bits=self.bits, rows=self.words,
                             extracted=True)
            figures = spice.run(text, folder, expect=("energy_fj",))
            candidate.word = word.result(figures, self.vdd, se_delay, self.target)
            judge(candidate, self.target, self.high)
        except (spice.SpiceError, word.WordError, drawn.DrawnError) as error:
            candidate.reason = str(error).splitlines()[0]
        self._report(count, candidate)
        return candidate

    def _report(self, count, candidate):
        if candidate.word is None:
            line = f"failed: {candidate.reason}"
        else:
            result = candidate.word
            verdict = "meets" if candidate.feasible else candidate.reason
            line = (f"margin {result.margin * 1e3:6.1f} mV  t_low {result.t_low * 1e9:5.3f} ns  "
                    f"t_high {result.t_high * 1e9:5.3f} ns  energy {result.energy * 1e15:6.1f} fJ  "
                    f"{verdict}")
        with self._lock:
            self.progress(f"  eval {count:3d}/{self.budget}  {line}")

    def scalar(self, vector):
        widths, se_delay = quantise(vector)
        candidate = self.run(widths, se_delay)
        return penalised(candidate, self.target, self.high)


def refine(evaluator, starts, workers, seed=1, generations=3, population=8):
    """Differential evolution, limited by a count of generations and members.

    The starting points are run first, and the best of them joins the first
    generation, so the result is never worse than any of them.
    """
    bounds = [(low, high) for _, _, low, high in VARIABLES] + [SE_BOUNDS]
    dimension = len(bounds)
    multiplier = max(1, math.ceil(population / dimension))
    evaluator.budget = multiplier * dimension * (generations + 1) + len(starts)

    with ThreadPoolExecutor(max_workers=workers) as pool:
        scores = list(pool.map(evaluator.scalar, starts))
        first = starts[scores.index(min(scores))]
        differential_evolution(
            evaluator.scalar, bounds, seed=seed, popsize=multiplier, maxiter=generations,
            polish=False, tol=0.0, atol=0.0, init="latinhypercube", updating="deferred",
            workers=pool.map, x0=first)
    return best(evaluator.candidates)


def final_run(kit_name, corner_name, corner, sizes, se_delay, target, folder,
              bits=word.BITS, words=word.ROWS, temp=None, bisect=True):
    """One set of sizes on the drawn row, with row C's load read and the offsets
    bisected; without bisect, the refinement's deck, which gives every timing
    figure in one transient run."""
    kit = kits.load(kit_name)
    paths = _drawn_row(kit.NAME, folder, sizes, bits)
    vdd = kit.CORNERS[corner_name].vdd
    text = word.deck(spice.header(kit.NAME, corner_name, temp), paths, vdd, sizes, corner,
                     se_delay, target, bits=bits, rows=words, final=bisect, extracted=True)
    expect = ("energy_fj", "miss_mv", "match_mv", "early_miss_mv", "early_match_mv") \
        if bisect else ("energy_fj",)
    figures = spice.run(text, folder, expect=expect)
    return word.result(figures, vdd, se_delay, target, final=bisect)
