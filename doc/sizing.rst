..
   ---------------------------------------------------------------------------
   sizing.rst
   Sizing of the word row, SKY130
   ---------------------------------------------------------------------------

==========================
Sizing of the word row
==========================

1. Method
=========

``jonmatchsizer size --kit sky130 --words 16 --bits 8 --valid --parity``
sizes the match line, its sense, its precharge and the parity gate of one
word. It measures single-device data at every corner, sets starting widths
from the hand equations of section 2, and refines the widths with ngspice on
a word-row testbench at ss. The result is written to ``sizes/sky130.json``,
which every netlist generator and layout script reads.

The testbench holds three rows of the generated ``cam_word`` netlist. Row A
misses the search word by its far-end bit, row B matches it with its parity
inverted, so its error stack discharges the error line, and row C matches
with a good parity, so its stack's inner node joins the error line as other
matching rows do in the array. The other 13 rows load every search line
with their gates and the drawn wiring of the column, and load the error
line with their stack drains. The error line has its precharge device, a
keeper and the merging NAND2. Sources and capacitors of the testbench are
ideal; the cells hold none.

The decision margin is measured as the plan defines it. A copy of
``ml_sense`` is driven by the probed ML of a row plus an offset and by the
probed SE. For row A the offset raises the line and the copy must still
latch a miss; for row B it lowers the line and the copy must still latch a
match. The margin is the smaller of the two largest offsets. During the
refinement three copies per row sit at 0.5, 1.0 and 1.5 times the margin
target, which tells whether the target is met. The chosen widths are run
once more with one copy per row whose offset is bisected to 0.6 mV, and
row C's match line is drained by a fixed current to read its load. The
offset is a DC source stepped by ``alter``, so no ``reset`` redraws the
circuit between steps.

The refinement is differential evolution from ``scipy.optimize`` over the
widths of section 4 and the SE delay, seeded with 1 and limited to 37
evaluations (one starting point, then four generations of nine). It
minimises the supply energy of the cycle times t_low. A candidate counts
only if its margin reaches the target, its delay from MATCH to PERR is at
most 200 ps (the ``parity_after_match`` limit) and its cycle, max(t_high /
h, t_low / (1 - h)), is at most 2.5 ns. The final run checks the margin and
the parity delay again, and the command fails if either is missed. Each
worker thread has a run folder of its own, each ngspice run uses one
thread, and the runs share the cores.

2. Hand equations
=================

The model is in ``jonmatchsizer/sizing/equations.py``. Device data per um of
width come from single-device ngspice runs at each corner and are stored in
the sizes file.

.. list-table::
   :header-rows: 1
   :widths: 15 85

   * - Quantity
     - Model
   * - C_ML
     - Per cell both stored-bit drains, plus the conducting stack's inner
       node and the gate-to-channel capacitance of its stored-bit device,
       plus the wiring of the drawn cell. The stored-bit device is off while
       the line is above VDD - Vth, so the inner node counts only for the
       share of a swing below that. Precharge drain and sense gates are
       added.
   * - t_pre
     - Saturation current of the precharge PMOS up to VDD - Vdsat, then the
       linear-region tail to 95 % of VDD, over C_ML from 0 to 95 % of VDD.
   * - t_miss
     - C_ML over VDD to V_trip times the swing, divided by the current of
       the 2-high stack, plus half of the search-line ramp.
   * - V_trip
     - Switching point of the sense inverter from its beta ratio, square
       law with the measured thresholds.
   * - E_search
     - C VDD^2 for every line that the cycle charges (two match lines, two
       parity lines, the error line and ten search lines), plus every
       internal net of a sense whose line falls and the clocked nets of a
       sense whose line holds.
   * - t_err
     - Error line to VDD/2 through one stack plus half of the MATCH ramp,
       then the NAND2 by logical effort plus half of the error line's ramp.

Two findings came out of the comparison with ngspice. The inner node of
finding R9 does not load the line above VDD - Vth, which at ss lies above
the trip point, so t_miss sees almost none of it. And the ramps of the
search line, MATCH and the error line each add about half their length to
the stage they drive, which logical effort alone leaves out.

3. Hand model against ngspice
=============================

The table below compares the two at the chosen widths, at ss, from the
final run of ``jonmatchsizer size --kit sky130 --words 16 --bits 8 --valid
--parity`` on 2026-12-20. The same comparison, at the committed widths, is
the test ``tests/test_hand_model.py``, which fails when a ratio leaves
0.7 to 1.3. C_ML is read from row C, whose line is drained
by a 20 uA source from VDD to the trip point in the final run. t_pre runs from the
precharge clock at 50 % to the line at 95 %, t_miss from the search line at
50 % to the line at the trip point, and t_err from MATCH at 50 % to the
NAND2 output at 50 %.

.. list-table::
   :header-rows: 1
   :widths: 25 15 15 15 15

   * - Quantity
     - Hand
     - ngspice
     - Unit
     - Ratio
   * - C_ML
     - 18.73
     - 15.58
     - fF
     - 1.20
   * - V_trip
     - 0.819
     - 0.867
     - V
     - 0.94
   * - t_pre
     - 311.6
     - 390.7
     - ps
     - 0.80
   * - t_miss
     - 179.6
     - 187.5
     - ps
     - 0.96
   * - t_err
     - 211.9
     - 185.7
     - ps
     - 1.14
   * - E of the cycle
     - 1730
     - 1615
     - fJ
     - 1.07

4. Chosen sizes
===============

The widths below are those of ``sizes/sky130.json``. Every length is
0.15 um unless given.

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Device
     - W (um)
     - Moves in the refinement
   * - ``ml_pre.ml``
     - 1.34
     - yes
   * - ``ml_pre.pl``
     - 0.59
     - yes
   * - ``cam_bit`` compare and reset row
     - 0.62
     - yes, together
   * - ``ml_sense.sense_p``
     - 1.42
     - yes
   * - ``ml_sense.sense_n``
     - 0.44
     - yes
   * - ``perr_gate.match``
     - 1.25
     - yes
   * - ``perr_gate.parity``
     - 1.05
     - yes
   * - ``perr_merge.nand_p``, PMOS of the NAND2 that merges the error lines
     - 2.45
     - yes
   * - ``perr_gate.inner``, inner-node precharge
     - 0.42
     - no
   * - ``perr_merge`` precharge, keeper (L 1.0 um) and NAND2 NMOS
     - 0.84, 0.42, 0.84
     - no
   * - ``ml_sense`` logic, drive, clock inverter and NAND3 NMOS
     - 0.84/0.42, 1.26/0.64, 1.26/0.84, 0.64
     - no

The ``perr_merge`` section sizes the error-line periphery of the testbench.
It belongs to ``ctrl``, which is not drawn yet, and its NAND2's PMOS is
refined because it sets how soon PERR follows a falling error line.

At these widths the final run at ss gives a margin of 181.1 mV on the miss
side and 778.1 mV on the match side against the target of 105 mV, with SE
1.022 ns after CLK falls. MATCH to PERR takes 185.7 ps against the 200 ps
of ``parity_after_match``. t_low is 1.340 ns and t_high 0.622 ns, so the
cycle of the word row is 2.000 ns at h = 0.33. t_high is set by the error
line, back at 95 % 622 ps after CLK rises following row B's parity error,
and by ML at 621 ps; the encoder's budget is 420 ps. SE to MATCH takes
132.3 ps against the plan's 100 ps for the row latch.

MATCH of row B falls 155.3 ps after CLK rises, 55 ps before the precharge of
the error line starts (case C2 of the design review record). With the clock
inverter and NAND3 PMOS of ``ml_sense`` at the logic widths it fell after
208 ps, 2 ps before the precharge, which is why they have widths of their
own.

The margin target is 60 mV plus three sigma. No Monte Carlo study has been
run yet, so sigma is an estimate of 15 mV for the threshold of the sense
inverter from its area, and the target is 105 mV. The sizes file says so.

5. Run time and ngspice start-up
================================

On the 8-core machine the command took 542 s of wall time on 2026-12-20,
against an aim of 60 s. An ngspice run of the refinement deck takes about
50 s alone and 90 s with eight running. ngspice's own accounting
(``rusage``) puts most of it in the expansion of the SKY130 device
subcircuits, about 23 ms per transistor, because every instance expands
its own set of binned models. The transient itself took under 6 s.

The final word deck of the size run was run once with and once without
``set ngbehavior=hsa`` in its ``.spiceinit``, on 2026-12-20, with the
``perr_gate`` of that day, before its inner-node precharge was added. The
figures and times are given below.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - Without hsa
     - With hsa
     - Unit
   * - V_trip
     - 0.84304
     - 0.84304
     - V
   * - t_miss
     - 233.701
     - 233.701
     - ps
   * - SE to MATCH
     - 127.353
     - 127.353
     - ps
   * - t_err
     - 168.797
     - 168.817
     - ps
   * - t_pre
     - 233.818
     - 233.818
     - ps
   * - Error line back at 95 %
     - 560.81
     - 560.84
     - ps
   * - C_ML
     - 17.7454
     - 17.7454
     - fF
   * - Energy of the cycle
     - 1568.76
     - 1568.78
     - fJ
   * - Margin, miss and match side
     - 165.2, 839.6
     - 165.2, 839.6
     - mV
   * - Wall time, both runs side by side
     - 82
     - 178
     - s

The figures agree to 0.02 %, and the setting makes the run slower here, so
the project's own runs leave it out and the sign-off configuration does not
add it to ``[spice] init``. Note that the ``.spiceinit`` that ``signoff``
writes for its own runs already holds the setting; that is the tool's
choice and is left as it is.
