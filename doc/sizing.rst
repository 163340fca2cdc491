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
with their gates and the drawn wiring of the column, and the other row of
the error line loads it with its stack drain. The error line also carries
its wire (section 1.2), its precharge device, a keeper and the merging
NAND4, whose other three inputs stay high. Sources and capacitors of the
testbench are ideal; the cells hold none.

The decision margin is measured as the plan defines it. A copy of
``ml_sense`` is driven by the probed ML of a row plus an offset, by the
probed SE and by CLK. For row A the offset raises the line and the copy
must still latch a miss; for row B it lowers the line and the copy must
still latch a match. The copy's decision is read at its master node Y
0.35 ns after SE, because the master closes when SE rises and OUT_H only
follows it through the slave. The margin is the smaller of the two largest offsets.
The margin target must hold with SE one trim step (10 % of its delay)
early, because the trim may sit one code below its default and the
replica's own spread moves SE as well (finding R13). During the refinement
three copies per row therefore take the early SE and sit at 0.5, 1.0 and
1.5 times the margin target. The chosen widths are run once more with four
copies, one per row at the sized SE and one per row at the early SE, each
offset bisected to 0.5 mV, and row C's match line is drained by a fixed
current to read its load. The offset is a DC source stepped by ``alter``,
so no ``reset`` redraws the circuit between steps.

The refinement is differential evolution from ``scipy.optimize`` over the
widths of section 4 and the SE delay, seeded with 1. Two starting points
are run first, the hand start and the sizes that the file holds, and the
better one joins the first generation. Then four generations of ten
follow, at most 42 evaluations in all. It minimises the supply energy of the cycle
times the cycle at the high share that balances the candidate's phases. A
candidate counts only if its margin with SE one step early reaches the
target, its delay from MATCH to PERR is at most 200 ps (the
``parity_after_match`` limit) and its cycle, max(t_high / h, t_low /
(1 - h)), is at most 2.5 ns. The final run checks the margin and the
parity delay again, and the command fails if either is missed. The final
sizes are then run at tt, at ss with -40 C and at ff, and the high share h
is chosen to give the shortest cycle over all four points. Each worker
thread has a run folder of its own, each ngspice run uses one thread, and
the runs share the cores.

1.1 Clock and search lines
--------------------------

The search lines rise 0.42 ns after CLK falls and fall 0.42 ns after CLK
rises, both at 50 %, because the same clock buffer, clocked gate and
driver make both edges (finding R14). Each edge takes 60 ps. PCB falls
once the search lines are low, 0.45 ns after CLK rises, so t_high holds
the search lines' fall as well as the precharge. The testbench clock has a
period of 4 ns at a high share of 0.33, longer than the cycle limit, so
that the slowest phase ends inside the run. The cycle is computed from
t_low and t_high.

1.2 Wiring of the lines
-----------------------

The wiring densities below come from the extraction of ``cam_bit`` in the
sign-off run of 2026-12-21 (``signoff run signoff/cam16x10_sky130.toml
--only drc,lvs,pex``), with the compare row at its committed width of
0.63 um. Each is the sum of every coupling capacitance on the net, over the
cell's extent along the line. ``tests/test_error_line.py`` extracts the
built cells again and holds the constants of
``jonmatchsizer/sizing/word.py`` to them within 3 %, and the extracted
compare width to the sizes file. At the earlier compare widths of 0.49 um
and 0.62 um the densities were 0.578 and 0.569 fF per cell on ML, and
1.288 and 1.307 fF per cell on SL.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - Line
     - Runs along
     - Cell extent (um)
     - Per cell (fF)
     - Per um (fF)
   * - ML
     - row
     - 2.73
     - 0.611
     - 0.224
   * - SL
     - column
     - 5.68
     - 1.320
     - 0.232

The drawn row puts more on ML than its nine cells' own wiring. Its
periphery, the metal3 route of ML past the parity cell to its sense and the
neighbouring lines add 5.88 fF, so the extracted ``cam_word`` carries
11.38 fF of wiring on ML and 2.62 fF on PL. The testbench's rows carry
both, and the same test holds them to the extraction of ``cam_word``.

The error lines run down the sense column like SL and take its density.
They end at the merging NAND4, which will be placed in ``ctrl`` between
rows 7 and 8. The outer line of each half therefore passes every row
between its own and the middle, and takes two more row pitches into
``ctrl``. It is ten row pitches (56.8 um) long and carries 13.2 fF of
wire, whether the half holds one line of eight rows or two of four.

1.3 Error lines
---------------

Two lines of eight rows could not meet the ``parity_after_match`` limit
once the wire was added (finding R15). With every other width as sized in
the run before, the MATCH to PERR delays at ss are given below, for the
widths of ``perr_gate.match``, ``perr_gate.parity`` and
``perr_merge.nand_p`` in um. These runs merged the lines with a NAND2 and
took the route as two pitches beyond the line's own rows.

.. list-table::
   :header-rows: 1
   :widths: 20 35 15 15 15

   * - Rows per line
     - Widths
     - 100 C
     - -40 C
     - Unit
   * - 8
     - 1.25, 1.05, 2.45
     - 265.7
     - 263.5
     - ps
   * - 8
     - 2.00, 2.00, 3.20
     - 206.3
     -
     - ps
   * - 8
     - 2.00, 2.00, 4.00
     - 203.8
     - 206.1
     - ps
   * - 4
     - 1.25, 1.05, 2.45
     - 209.9
     - 207.7
     - ps
   * - 4
     - 1.60, 1.60, 3.20
     - 178.0
     - 178.7
     - ps
   * - 4
     - 2.00, 2.00, 4.00
     - 165.8
     - 167.7
     - ps

A wider stack adds drain capacitance to the line nearly as fast as it adds
current, so eight rows per line stay above 200 ps at the bounds. The rows
are therefore split over four lines of four, merged by a NAND4, and the
testbench carries that NAND4 and the full ten-pitch wire of the outer line.
At the chosen sizes MATCH to PERR takes 186.4 ps at ss and 189.4 ps at ss
with -40 C (section 4).

2. Hand equations
=================

The model is in ``jonmatchsizer/sizing/equations.py``. Device data per um of
width come from single-device ngspice runs at each corner and are stored in
the sizes file. The low-threshold PMOS of the sense is measured at its
least length, 0.35 um.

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
       share of a swing below that. The precharge drain is added, and the
       gate of the sense PMOS for the share of the swing below VDD - \|Vth\|
       of that device.
   * - t_pre
     - Saturation current of the precharge PMOS up to VDD - Vdsat, then the
       linear-region tail to 95 % of VDD, over C_ML from 0 to 95 % of VDD.
   * - t_miss
     - C_ML over VDD to V_trip times the swing, divided by the current of
       the 2-high stack, plus half of the search-line ramp.
   * - V_trip
     - Line level at which the sense PMOS pulls X to half supply against
       the reset stack (CLK high, SE low). The pass device has its full gate
       drive, so the sense device alone sets the PMOS current, by the
       alpha-power law with alpha 1.5. The reset stack is saturated.
   * - E_search
     - C VDD^2 for every line that the cycle charges (two match lines, two
       parity lines, the error line and ten search lines), plus every
       internal net of a sense whose line falls and the clocked nets of a
       sense whose line holds.
   * - C_err
     - The wire of section 1.2, the stack drains of every row on the line,
       the inner node of the row in error, the drains of the precharge and
       keeper, and the gates of the keeper's inverter and the NAND4.
   * - t_err
     - Error line to VDD/2 through one stack plus half of the MATCH ramp,
       then the NAND4's output to VDD/2 through the one PMOS whose input
       fell, plus half of the error line's ramp.

The comparison with ngspice gave three corrections to the plan's model. The
inner node of finding R9 does not load the line above VDD - Vth, which at
ss lies above the trip point, so t_miss sees little of it. The ramps of the
search line, MATCH and the error line each add about half their length to
the stage they drive. The NAND4's rising output is driven by one PMOS, and
its logical effort with a parasitic delay of four counted its own drains
twice, which put t_err 47 % over ngspice.

3. Hand model against ngspice
=============================

The table below compares the two at the committed widths, at ss, from the
final run of the last size run of section 4.1 (2026-12-21, 290 s), whose
testbench rows carry the drawn row's wiring (section 1.2). The same
comparison is the test ``tests/test_hand_model.py``, which fails when a
ratio leaves 0.7 to 1.3. C_ML is read from row C, whose line is drained by
a 20 uA source from VDD to the trip point. t_pre runs from the precharge
clock at 50 % to the line at 95 %, t_miss from the search line at 50 % to
the line at the trip point, and t_err from MATCH at 50 % to the NAND4
output at 50 %.

.. list-table::
   :header-rows: 1
   :widths: 25 15 15 15 15

   * - Quantity
     - Hand
     - ngspice
     - Unit
     - Ratio
   * - C_ML
     - 29.86
     - 32.37
     - fF
     - 0.92
   * - V_trip
     - 0.761
     - 0.706
     - V
     - 1.08
   * - t_pre
     - 220.6
     - 282.8
     - ps
     - 0.78
   * - t_miss
     - 283.3
     - 358.4
     - ps
     - 0.79
   * - t_err
     - 193.7
     - 186.4
     - ps
     - 1.04
   * - E of the cycle
     - 1925
     - 2003
     - fJ
     - 0.96

t_pre and t_miss are the figures nearest the lower bound. For t_miss the
hand model takes the stack's saturation current over the whole swing, while
the line falls below VDD - Vth and its stack leaves saturation before the
trip point. The trip point in ngspice is lower than the 0.785 V of the
final run of 2026-12-20, because the sense PMOS is now 2.62 um wide instead
of 3.47 um.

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
     - 2.75
     - yes
   * - ``ml_pre.pl``
     - 0.66
     - yes
   * - ``cam_bit`` compare and reset row
     - 0.63
     - yes, together
   * - ``ml_sense.sense_p``, low threshold, L 0.35 um
     - 2.62
     - yes
   * - ``ml_sense.pass_p``, low threshold, L 0.35 um
     - 1.67
     - yes
   * - ``perr_gate.match``
     - 2.26
     - yes
   * - ``perr_gate.parity``
     - 2.28
     - yes
   * - ``perr_merge.nand_p``, PMOS of the NAND4 that merges the error lines
     - 3.67
     - yes
   * - ``perr_merge.precharge``, error-line precharge
     - 2.05
     - yes
   * - ``perr_gate.inner``, inner-node precharge
     - 0.42
     - no
   * - ``ml_sense.reset_n``, reset stack of X
     - 0.42
     - no
   * - ``perr_merge`` keeper (L 1.0 um) and NAND4 NMOS
     - 0.42, 0.84
     - no
   * - ``ml_sense`` logic, drive, clock inverter and NAND3 NMOS
     - 0.84/0.42, 1.26/0.64, 1.26/0.84, 0.64
     - no

The refinement's greatest widths of ``ml_sense.pass_p`` (3.15 um) and of
the parity gate's two devices (2.45 um) are the most that the drawn cells
hold at the row height of the narrowest compare row, 3.17 um and 2.46 um.
The compare row, at 0.63 um, is one grid step under its greatest width of
0.64 um. No other chosen width is at a bound.

The ``perr_merge`` section sizes the error-line periphery of the testbench.
It belongs to ``ctrl``, which is not drawn yet. Its NAND4's PMOS is refined
because it sets how soon PERR follows a falling error line, and its
precharge because it sets how soon the line is back for the next search.

The final sizes at the four checked points are given below, with SE
1.143 ns after CLK falls and h = 0.36, from the last size run of
section 4.1. The margins are those of its final run without mismatch, at
the sized SE and with SE one step early. The size command does not print
SE to MATCH, so that row comes from the same final deck run again at the
committed sizes on 2026-12-21 (``refine.final_run`` of the package at each
point), which repeated every other figure of the table.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Figure
     - tt
     - ss
     - ss, -40 C
     - ff
   * - t_low (ns)
     - 1.354
     - 1.471
     - 1.469
     - 1.296
   * - t_high (ns)
     - 0.699
     - 0.775
     - 0.819
     - 0.664
   * - Cycle at h = 0.36 (ns)
     - 2.116
     - 2.298
     - 2.295
     - 2.025
   * - MATCH to PERR (ps)
     - 118.6
     - 186.4
     - 189.4
     - 85.7
   * - SE to MATCH (ps)
     - 92.5
     - 141.1
     - 136.7
     - 67.5
   * - Miss margin (mV)
     - 962.9
     - 430.7
     - 510.3
     - 1321.3
   * - Miss margin, SE one step early (mV)
     - 808.1
     - 276.4
     - 359.9
     - 1228.5
   * - Match margin (mV)
     - 478.5
     - 467.8
     - 675.8
     - 476.6

The cycle of the word row is 2.298 ns, set by t_low at ss. The cold ss
point is close behind at 2.295 ns, and its t_high keeps h from falling to
0.35, where it would set 2.340 ns. t_high is set by the error line after
row B's parity error, back at 95 % 775 ps after CLK rises at ss and 819 ps
at -40 C. MATCH to PERR is longest at ss with -40 C, 10.6 ps under the
200 ps limit. The miss margins at tt and ff are large because the testbench
keeps the ss SE delay at every corner, while ``se_gen`` moves SE with the
corner (section 7). SE to MATCH takes 141.1 ps at ss against the
plan's 100 ps for the row latch. The margin with SE one step early is
276.4 mV at ss, over the target of 184.5 mV (section 5).

In the repeated final deck, MATCH of row B falls 164.7 ps after CLK rises
at ss, 285 ps before PCB starts the precharge of the error line (case C2
of the design review record).

4.1 Sizing at the drawn row's wiring
------------------------------------

The sizes committed before the row was drawn (compare row 0.49 um, SE
1.102 ns, h = 0.35) were chosen with the storage cells' own ML wiring. The
drawn ``cam_word`` carries more, and the storage cell grows taller with its
compare row, so the wiring constants of section 1.2 follow the sizes that
they help to choose. The size command was therefore run three times on
2026-12-21 on the 8-core machine::

    jonmatchsizer size --kit sky130 --words 16 --bits 8 --valid --parity

Each run started from the sizes that the run before had written, with the
constants re-read from the extraction of those sizes. The runs are compared
below. Run 1 used the constants of the 0.49 um row. Run 2 used those of
run 1's sizes, and run 3 those of run 2's sizes, at which only the PL
wiring moved, from 2.47 to 2.62 fF. The margin and the delays come from
each run's final run at ss and its check at ss with -40 C.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - Run 1
     - Run 2
     - Run 3
   * - ML wiring per cell (fF)
     - 0.578
     - 0.611
     - 0.611
   * - SL wiring per cell (fF)
     - 1.288
     - 1.320
     - 1.320
   * - ML wiring added by the row (fF)
     - 5.69
     - 5.88
     - 5.88
   * - PL wiring of the row (fF)
     - 2.45
     - 2.47
     - 2.62
   * - ``cam_bit`` compare and reset row (um)
     - 0.63
     - 0.63
     - 0.63
   * - ``ml_pre.ml``, ``ml_pre.pl`` (um)
     - 2.57, 0.66
     - 2.75, 0.66
     - 2.75, 0.66
   * - ``ml_sense.sense_p``, ``pass_p`` (um)
     - 3.69, 1.37
     - 2.62, 1.67
     - 2.62, 1.67
   * - ``perr_gate.match``, ``parity`` (um)
     - 2.35, 1.82
     - 2.26, 2.28
     - 2.26, 2.28
   * - ``perr_merge.precharge``, ``nand_p`` (um)
     - 2.05, 3.67
     - 2.05, 3.67
     - 2.05, 3.67
   * - SE after CLK falls (ns)
     - 1.039
     - 1.143
     - 1.143
   * - h
     - 0.38
     - 0.36
     - 0.36
   * - Cycle (ns)
     - 2.217
     - 2.295
     - 2.298
   * - Miss margin, SE one step early (mV)
     - 184.6
     - 279.3
     - 276.4
   * - MATCH to PERR, ss (ps)
     - 193.6
     - 181.2
     - 186.4
   * - MATCH to PERR, ss at -40 C (ps)
     - 194.5
     - 189.4
     - 189.4
   * - Evaluations that met every limit, of 41
     - 1
     - 4
     - 2
   * - Wall time (s)
     - 343
     - 350
     - 290

Run 3 returned run 2's widths, SE and h, so the sizes are at a fixed point
of the wiring, and they are the committed set. Its figures differ from run
2's only through the PL wiring. In run 3 the sizes that the file held were
the second starting point and stayed the best of the 41 evaluations. Four
of its candidates gave no figures, because ML was not back at 95 % of VDD
within the deck.

At run 1's widths the layout scripts of ``ml_pre`` and ``perr_gate`` first
broke the local-interconnect spacing (li.3, 0.17 um) in one place each,
where a gate contact was placed at a fixed offset from a diffusion whose
contacts then sat lower. The scripts now place those contacts from the
neighbouring contacts, and ``tests/test_row_tiling.py`` draws both cells
clean from run 1's set (``tests/cases/sky130_taller_row.json``). The
committed set was built with ``make build KIT=sky130`` and passes DRC, LVS
and extraction in the sign-off run of section 1.2.

5. Margin under mismatch
========================

The margin target is 60 mV plus three times the sigma stored with the
sizes, 41.5 mV, so the target is 184.5 mV. That sigma is the miss side's in
a 20-sample run of the ``row`` bench at ss on the schematic, on 2026-12-20,
at the sizes committed before the row was drawn (``margin.sigma_run`` of the
sizes file). It is kept for the committed sizes. At ss the extracted row
gives a miss-side sigma of 38.7 mV and the schematic 27.0 mV (both below),
so the stored target of 184.5 mV is the more cautious one.

The tables below come from the ``row`` bench on the drawn and extracted
``cam_word``, with extracted decision copies, run on 2026-12-21 at the
committed sizes as::

    signoff sim signoff/cam16x10_sky130.toml row --samples 20 --corner C

for C in ss, tt and ff, started at 01:40, 01:46 and 01:50 and taking
363 s, 237 s and 804 s. Each sample has its own mismatch draw of every
device of the row and of both copies, and the offsets are bisected inside
the sample's run, over 2.0 V in 12 steps. The bench keeps the ss SE delay
at every corner, as the sizing testbench does.

The margins are given below, one table per corner, in mV. The nominal
figure is that of the run without mismatch that each command makes as well.
The mean and sigma are those of the 20 samples, and the least sample is the
smallest of them.

.. list-table:: tt, 20 samples
   :header-rows: 1
   :widths: 20 16 16 16 16 16

   * - Side
     - Nominal
     - Mean
     - Sigma
     - Mean - 3 sigma
     - Least sample
   * - Miss
     - 959.0
     - 959.1
     - 20.5
     - 897.7
     - 900.9
   * - Match
     - 584.5
     - 577.8
     - 9.4
     - 549.5
     - 562.5

.. list-table:: ss, 20 samples
   :header-rows: 1
   :widths: 20 16 16 16 16 16

   * - Side
     - Nominal
     - Mean
     - Sigma
     - Mean - 3 sigma
     - Least sample
   * - Miss
     - 418.5
     - 418.5
     - 38.7
     - 302.3
     - 304.7
   * - Match
     - 568.9
     - 561.3
     - 9.7
     - 532.1
     - 543.5

.. list-table:: ff, 20 samples
   :header-rows: 1
   :widths: 20 16 16 16 16 16

   * - Side
     - Nominal
     - Mean
     - Sigma
     - Mean - 3 sigma
     - Least sample
   * - Miss
     - 1291.0
     - 1291.5
     - 12.1
     - 1255.2
     - 1269.0
   * - Match
     - 580.1
     - 574.3
     - 9.2
     - 546.7
     - 560.1

Both margins are above the 60 mV limit and the project's goal of 150 mV at
mean minus 3 sigma at every corner on the extracted row. The least is the
miss side at ss, 302.3 mV.

The same command at ss with ``--schematic`` (2026-12-21, 02:14, 474 s on
two cores) gives 565.2 mV on the miss side and 467.0 mV on the match side
at mean minus 3 sigma, with sigmas of 27.0 mV and 17.8 mV. Its nominal run
is compared with that of the extracted row below, for every figure that
the bench prints. The ratio is the extracted figure over the schematic's.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure at ss, no mismatch
     - Schematic
     - Extracted
     - Ratio
   * - Sense trip point, ``vtrip`` (V)
     - 0.706
     - 0.683
     - 0.97
   * - Search line of bit 0 at 50 %, ``t_sl`` (ns)
     - 3.320
     - 3.320
     - 1.00
   * - ML at the trip point, ``t_ml`` (ns)
     - 3.546
     - 3.653
     - 1.03
   * - SE at 50 %, ``t_se50`` (ns)
     - 1.543
     - 1.543
     - 1.00
   * - MATCH at 50 %, ``t_match`` (ns)
     - 1.684
     - 1.731
     - 1.03
   * - ERR at 50 %, ``t_err`` (ns)
     - 1.792
     - 1.864
     - 1.04
   * - Y of the miss copy at zero offset, ``d_a`` (mV)
     - 0.271
     - 0.277
     - 1.02
   * - Y of the match copy at zero offset, ``d_b`` (V)
     - 1.599
     - 1.597
     - 1.00
   * - Charge from VDD, miss cycle, ``q_vdd`` (fC)
     - -166.7
     - -243.6
     - 1.46
   * - Charge of the search lines, ``q_sl`` (fC)
     - -576.5
     - -594.6
     - 1.03
   * - t_miss of the far-end bit, ``miss_ps`` (ps)
     - 225.7
     - 332.9
     - 1.47
   * - SE to MATCH, ``latch_ps`` (ps)
     - 141.1
     - 187.5
     - 1.33
   * - MATCH to ERR, ``parity_ps`` (ps)
     - 108.2
     - 133.1
     - 1.23
   * - Energy of the miss cycle, ``energy_fj`` (fJ)
     - 1189.1
     - 1341.0
     - 1.13
   * - Miss margin, ``miss_mv`` (mV)
     - 643.6
     - 418.5
     - 0.65
   * - Match margin, ``match_mv`` (mV)
     - 516.6
     - 568.9
     - 1.10

The bench also prints ``qa`` and ``qb``, the decisions of the two copies
over the bisection steps. They run from 0 to 1.60 V on both netlists by
construction and are not compared.

The extracted row is slower in every path, because its ML carries 11.38 fF
of wiring and the extracted senses and error stack carry their own. Its ML
reaches the trip point 107 ps later in the miss cycle, so less of the line
has fallen by SE and the miss margin is 0.65 of the schematic's. Most of
the added energy is drawn from VDD, 1.46 times the schematic's charge.

The crossings of the corners were run on the extracted row without
mismatch on 2026-12-21 at 02:14, each in 45 s on one core::

    signoff sim signoff/cam16x10_sky130.toml row --samples 0 --corner ss --at temp=-40
    signoff sim signoff/cam16x10_sky130.toml row --samples 0 --corner ff --at temp=100 --at vdd=1.6

The figures are given below. The row holds no resistor or capacitor device
of the kit, whose models are what the passive corners change, so the
crossing of the passives to the opposite extreme was not run on its own.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Figure
     - ss, -40 C
     - ff, 100 C, 1.60 V
   * - Miss margin (mV)
     - 515.6
     - 910.2
   * - Match margin (mV)
     - 776.9
     - 348.6
   * - t_miss of the far-end bit (ps)
     - 335.2
     - 282.0
   * - SE to MATCH (ps)
     - 179.2
     - 124.6
   * - MATCH to ERR (ps)
     - 125.9
     - 96.8
   * - Energy of the miss cycle (fJ)
     - 1319.4
     - 1351.4
   * - Sense trip point (V)
     - 0.483
     - 0.574

The match margin of 348.6 mV at ff with 100 C and 1.60 V is the least
nominal match margin of every point run on the extracted row.

The first sizing of the word row used a skewed inverter and a clocked
latch. Under a run of the same kind on the schematic, with the sense sized
for speed alone, its miss margin at ss was 7.1 mV at mean minus 3 sigma
(finding R12), and the sizes assumed a sigma of 15 mV from an area
estimate.

Before the row was drawn, the same 20-sample runs on the schematic, with
the decisions read at OUT_H and the sizing's ML wire on the row, gave
853.4, 245.0 and 1260.3 mV at mean minus 3 sigma on the miss side at tt,
ss and ff, and 445.4, 425.8 and 455.3 mV on the match side. On the
extracted row at the sizes of 2026-12-20, the miss side at ss was
90.1 mV.

6. Run time and ngspice start-up
================================

On the 8-core machine the three size runs of section 4.1 took 343 s,
350 s and 290 s of wall time on 2026-12-21, each for 41 evaluations, the
final run and the three checks, against an aim of 60 s. Earlier runs on
2026-12-20 took from 199 s to 504 s.
The command runs no Monte Carlo sample itself. It reads the sigma stored
with the sizes.

A refinement deck took about 50 s when every instance carried quoted sizes,
44 to 49 s of it start-up, because ngspice then expands all 48 size bins of
each SKY130 device. The netlister now writes plain numbers and the runner
sets ``ngbehavior=spe``, which lets ngspice keep the bin it needs. A deck of
six word rows then starts in 7 s instead of 22 s.

The final word deck of an earlier size run was run once with and once
without ``set ngbehavior=hsa`` in its ``.spiceinit``, on 2026-12-20, with
the ``perr_gate`` of that day, before its inner-node precharge was added.
The figures and times are given below.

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

The figures agree to 0.02 %. The ``hsa`` setting restarts the operating
point at every point of a DC sweep and made that run slower, so the
project's runner uses ``spe``. The ``.spiceinit`` that ``signoff`` writes
for its own runs holds ``hsa``; that is the tool's choice and is left as it
is.

7. Sense-enable trim
====================

7.1 Replica timing
------------------

``se_gen`` (cell notes, section 10) fires SE once its replica line, pulled
down by one compare stack at the far end, has charged the replica sense's X
past the detector's threshold, and the four stages of ``se_drv`` have
driven the 32 latches. Each trim code adds one load unit to the replica
line. The target of the trim is the margin target stored with the sizes,
184.5 mV at ss.

The replica is a word row and its sense the row sense's front, so on its
own it decides about when the slowest missing row does, and SE then comes a
whole driver later. With SLR rising with the data search lines, 0.42 ns
after CLK falls, exploratory runs of the schematic trim bench at ss on
2026-12-21 put SE 0.91 to 0.93 ns after CLK falls at code 0, where the
row's miss margin was already 268 to 314 mV, so no code was early. Three
detector and sense-PMOS sizings changed SE by less than 20 ps. SLR is
therefore driven off the clock buffer by a gate of its own, which loads one
compare device instead of sixteen rows, and the testbenches put it 0.21 ns
after CLK falls, the ss delay of the two-stage clock buffer (jonmatchsizer
architecture, section 5.3). Like the data search lines, it keeps its ss delay at every corner.

The first load units sat behind minimum transmission gates. At ss the unit
node had fallen by 0.3 V when X tripped, while the line had fallen by
0.84 V, so a unit of 12.5 fF moved SE by 40 ps against 113 ps from the
hand calculation of section 7.3. With the PMOS switch at 1.5 um the node
stayed within 0.22 V of the line and the step rose to 88 ps. The committed units
are half that size, 1.4 um by 0.45 um behind switches of 0.84 um (PMOS) and
0.42 um (NMOS), so the step stays under a tenth of the delay and code 7
stays near the end of the low phase.

7.2 Codes on the extracted cells
--------------------------------

The table below gives the SE delay from CLK falling and the row's miss
margin without mismatch at every code, from
``signoff sim signoff/cam16x10_sky130.toml trim`` on the extracted
``se_gen``, ``cam_word`` and ``ml_sense`` on 2026-12-21 (309 s for the
three corners on the 8-core machine). The match side lies between 531 and
645 mV at every point, so the miss side sets the margin.

.. list-table::
   :header-rows: 1
   :widths: 10 15 15 15 15 15 15

   * - Code
     - SE, tt (ps)
     - Miss, tt (mV)
     - SE, ss (ps)
     - Miss, ss (mV)
     - SE, ff (ps)
     - Miss, ff (mV)
   * - 0
     - 690.8
     - -85.9
     - 970.5
     - 168.0
     - 538.8
     - -503.9
   * - 1
     - 729.1
     - 74.2
     - 1037.1
     - 285.2
     - 562.0
     - -367.2
   * - 2
     - 768.0
     - 222.7
     - 1103.8
     - 394.5
     - 586.1
     - -175.8
   * - 3
     - 809.7
     - 363.3
     - 1174.6
     - 496.1
     - 612.4
     - 19.5
   * - 4
     - 848.8
     - 480.5
     - 1241.0
     - 582.0
     - 637.3
     - 187.5
   * - 5
     - 891.2
     - 593.8
     - 1313.0
     - 660.2
     - 664.2
     - 351.6
   * - 6
     - 931.8
     - 683.6
     - 1381.8
     - 726.6
     - 690.0
     - 488.3
   * - 7
     - 974.1
     - 765.6
     - 1453.0
     - 785.2
     - 716.8
     - 613.3

The trim figures of the same run are listed below.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt
     - ss
     - ff
   * - ``trim.codes`` (exactly 8)
     - 8
     - 8
     - 8
   * - ``trim.step_pct`` (at most 10 %)
     - 4.95
     - 5.80
     - 4.22
   * - ``trim.code`` (0 to 7)
     - 2
     - 1
     - 4
   * - SE fall after CLK rises, code 4 (ps)
     - 329.6
     - 474.1
     - 254.2

At ss code 0 misses the target by 16.5 mV and code 1 meets it. Code 4 meets
the target at all three corners, with three codes below it that also meet
it at ss, and is the default code. At ff it meets the target by 3 mV,
because the testbench holds the data search lines at their ss delay while
the replica speeds up with the corner. At ss the codes above 4 put SE so
late that SE to MATCH and MATCH to PERR (141.1 ps and 186.4 ps, section 4)
no longer fit the 1.6 ns low phase at h = 0.36.

The extraction moves SE by 194 ps at ss at code 0 against the schematic
(776 ps), in one run of each at code 0 with the internal nodes probed. The
replica line reaches the trip point 117 ps later, because it carries
15.3 fF of wiring and the switches' junctions where the word row's ML
carries 11.4 fF, and the four stages from X to SE take 79 ps longer with
their wiring. The replica line still reaches the trip point 132 ps before
the word row's line, which takes 320 ps from its search line.

7.3 One load unit against a hand calculation
--------------------------------------------

A unit adds its gate capacitance C_u to the replica line, which the stack
current I_s must discharge through the swing from VDD to the sense's trip
point, so one code moves SE by C_u (VDD - V_trip) / I_s. At ss, with
C_u = 1.484 fF/um x 1.4 um x 0.45 um / 0.15 um = 6.23 fF (the device data's
gate capacitance per width at 0.15 um, scaled by length), V_trip = 0.706 V
and I_s = 280.5 uA/um x 0.63 um x 0.559 = 98.9 uA, this is 56 ps. The
schematic trim bench gives 51 ps from code 0 to code 1 at ss.
``tests/test_trim_command.py`` holds the two within 30 %, on a sweep of all
codes that it runs on the sized netlists.

7.4 Trim command
----------------

``jonmatchsizer trim --kit sky130 --corner ss`` runs on the schematic
netlists of the sizes file. It bisects over the codes, three runs for eight
codes, and on 2026-12-21 it chose code 1 at ss in 94 s on the 8-core machine, after
visiting codes 4, 2, 1 and 0. The extracted bench chose the same code, although
the schematic's SE comes 194 ps earlier at code 0, because the word row's
line is faster without its wiring as well. ``tests/test_trim_command.py`` runs
the command at ss beside a sweep of all eight codes and requires the same
code.

7.5 Crossings
-------------

The trim bench was run once at the crossings of the plan's corners, on the
extracted cells, with
``signoff sim signoff/cam16x10_sky130.toml trim --corner ss --at temp=-40``
and ``--corner ff --at temp=100 --at vdd=1.6`` on 2026-12-21. The results
are listed below.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Point
     - ``trim.codes``
     - ``trim.step_pct``
     - ``trim.code``
     - SE at code 4 (ps)
   * - ss at -40 C
     - 8
     - 4.83
     - 0
     - 1127.8
   * - ff at 100 C, 1.60 V
     - 8
     - 4.42
     - 2
     - 864.3

Both hold the three specification rows. At ss with -40 C code 0 already
meets the target, so the cold slow corner needs no trim. The passives at
the opposite extreme to the transistors were not run, because the cells
hold no resistor or capacitor device of the kit and the extracted wiring
does not change with the corner.

7.6 Open points
---------------

The testbenches hold the data search lines at 0.42 ns and SLR at 0.21 ns
after CLK falls at every corner, the ss delays of the plan's budget, until
``sl_drv`` and ``ctrl`` are drawn. At ff the data lines would come earlier
and the code would fall. SE falls 474 ps after CLK rises at ss, where the
word testbench of the sizing assumes 320 ps, which shortens the time that
the row senses have to reset before the next search. The stored margin
target comes from the Monte Carlo run of section 5, and the trim bench
itself runs without mismatch, as its figure is defined.
