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
sizes the match line, its sense, its precharge, the parity gate and the
error-line periphery of one word. It measures single-device data at every
corner, sets starting widths from the hand equations of section 2, and
refines the widths with ngspice on a word-row testbench at ss. The result is
written to ``sizes/sky130.json``, which every netlist generator and layout
script reads.

The testbench holds three rows of the drawn and extracted ``cam_word``. For
every candidate the layout scripts draw ``cam_word`` and ``ml_sense`` at the
candidate's widths in Magic, ``signoff extract`` extracts both with their
LVS, and the deck includes the two flat extractions, whose wiring takes the
place of the deck's ML and PL wires. Row A misses the search word by its
far-end bit, and its parity line fails as well. Row B matches with its
parity inverted, so its error stack discharges the error line, and row C
matches with a good parity, so its stack's inner node joins the error line
as other matching rows do in the array. The other 13 rows load every search
line with their gates and the drawn wiring of the column, and the other row
of the error line loads it with its stack drain. The error line also carries
its wire (section 1.2) and ``err_load``, which holds the line's precharge,
a keeper with its feedback inverter and one input of the merging NAND4,
whose output carries 4 fF for the PERR latch. ``err_load`` stands in for
``err_merge``, which is not drawn yet. Sources and capacitors of the
testbench are ideal; the cells hold none.

The decision margin is measured as the plan defines it. A copy of
``ml_sense`` is driven by the probed ML of a row plus an offset, by the
probed SE and by CLK. For row A the offset raises the line and the copy
must still latch a miss; for row B it lowers the line and the copy must
still latch a match. The copy's decision is read at its master node Y
0.35 ns after SE, because the master closes when SE rises and OUT_H only
follows it through the slave. The margin is the smaller of the two largest
offsets. The margin target must hold with SE one trim step (10 % of its
delay) early, because the replica's own spread moves SE as well (finding
R13). During the refinement three copies per row therefore take the early
SE and sit at 0.5, 1.0 and 1.5 times the margin target. The chosen widths
are run once more with four copies, one per row at the sized SE and one per
row at the early SE, each offset bisected to 0.5 mV, and row C's match line
is drained by a fixed current to read its load. The offset is a DC source
stepped by ``alter``, so no ``reset`` redraws the circuit between steps.

The margin target is the sizing corner's, 60 mV plus three times the sigma
that the sizes file holds for ss (section 5). The target at the other
corners enters only the trim of section 7.

1.1 Clock, search lines and the second search
---------------------------------------------

The search lines rise 0.42 ns after CLK falls and fall 0.42 ns after CLK
rises, both at 50 %, because the same clock buffer, clocked gate and driver
make both edges (finding R14). Each edge takes 60 ps. PCB falls once the
search lines are low, 0.45 ns after CLK rises, so t_high holds the search
lines' fall as well as the precharge. SE falls 0.25 ns after CLK rises, the
latest that ``se_drv`` may leave it (cell notes, section 10), so the senses
are reset with the SE that the generator makes at its slowest.

The first low phase is 2.68 ns long, longer than the cycle limit allows,
so that the slowest path ends inside the run. t_low runs from CLK falling to
SE, SE to MATCH of row B, MATCH to PERR, and 50 ps for the set-up of the
PERR latch, which belongs to ``err_merge`` and is a budget figure until that
cell is drawn. t_high, from CLK rising, is the latest of ML back at 95 % of
VDD, the error line back at 95 % after row B's parity error, the sense nodes
X of row A's two senses down to 10 % of VDD, and the 0.42 ns that the
priority encoder takes. The cycle is computed from the two phases.

The second search starts after the stored high phase (h times 2.5 ns) and
searches row A's own word. Both senses of row A must have reset by then,
each sense node X below 10 % of VDD before CLK falls. In that search MATCH
of row A must rise, MATCH_H must hold the match at the time the priority
encoder starts in the next high phase (the end of that high phase less
0.42 ns, the encoder's share), and PE must stay low (finding R19). The
refinement takes the reset of X into t_high. The second search itself is
checked on the final sizes at every point of section 1.4.

1.2 Wiring of the lines
-----------------------

The ML and PL wiring of the deck's rows is that of their own extraction.
The densities below, from the extraction of ``cam_bit``, load the search
lines of the 13 rows that are not simulated and the error lines, and the
hand model uses them for ML. They come from ``signoff extract
signoff/cam16x10_sky130.toml cam_bit cam_word`` on 2026-12-21 with the
compare row at its committed 0.61 um. Each is the sum of every coupling
capacitance on the net, over the cell's extent along the line. The row adds
5.57 fF to ML beyond its cells' own wiring and carries 2.10 fF on PL.
``tests/test_error_line.py`` extracts the built cells again and holds the
constants of ``jonmatchsizer/sizing/word.py`` to them within 3 %. The size
run of section 4.1 and the Monte Carlo runs of section 5 loaded the search
and error lines with the density of the 0.63 um row, 1.320 fF per cell, 1.1 % more.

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
     - 0.569
     - 0.208
   * - SL
     - column
     - 5.59
     - 1.305
     - 0.233

The error lines run down the sense column like SL and take its density.
They end at the merging NAND4, which will be placed in ``ctrl`` between
rows 7 and 8. The outer line of each half therefore passes every row
between its own and the middle, and takes two more row pitches into
``ctrl``. It is ten row pitches (55.9 um) long and carries 13.1 fF of wire.

1.3 Error lines
---------------

Two lines of eight rows could not meet the ``parity_after_match`` limit
once the wire was added (finding R15). With every other width as sized at
the time, on schematic rows, the MATCH to PERR delays at ss are given below
for the widths of ``perr_gate.match``, ``perr_gate.parity`` and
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
are therefore split over four lines of four, merged by a NAND4.

On the drawn row the limit is tighter. PE comes from the PL sense through
the row's wiring and reached ``perr_gate`` 19.8 ps after MATCH, and it drove
the device at VSS, so the sizes of the sizing notes of 2026-12-20 gave
213.7 ps at ss with the extracted row in place of the schematic's 186.4 ps
(finding R20). PE now drives the line-side device, the later input nearest
the line, the PL sense's output inverter is sized on its own (``miss_p``),
and the sizing takes the extracted row. MATCH to PERR must be at most
180 ps at ss 100 C and -40 C, which leaves 20 ps of the 200 ps limit for
the wiring of ``err_merge``.

1.4 Refinement
--------------

The refinement is differential evolution from ``scipy.optimize`` over the
twelve widths of section 4 and the SE delay, seeded with 1. Two starting
points are run first, the hand start and the sizes that the file holds, and
the better one joins the first generation. With ``--population 8`` a
generation holds 13 members, one per variable. It minimises the supply
energy of the cycle times the cycle at the high share that balances the
candidate's phases. A candidate counts only if its margin with SE one step
early reaches the target, its delay from MATCH to PERR is at most 180 ps,
and its cycle, max(t_high / h, t_low / (1 - h)), is at most 2.5 ns. The final run checks the margin and the parity
delay again. The final sizes are then run at tt, at ss with -40 C and at
ff, and the high share h is chosen to give the shortest cycle over all four
points. The command fails if the final run misses the margin or the parity
delay, if any point fails the second search, if MATCH to PERR passes
180 ps at either ss temperature, or if the cycle at the chosen h passes
2.5 ns. Each worker thread has a run folder of its own, each ngspice run
uses one thread, and the runs share the cores.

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
     - Line level at which the sense PMOS pulls X to half supply against a
       reference stack of two 0.42 um NMOS in series (CLK high, SE low). The
       pass device has its full gate drive, so the sense device alone sets
       the PMOS current, by the alpha-power law with alpha 1.5. The
       reference stack is saturated.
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
       fell, plus half of the error line's ramp. The MATCH ramp is the
       output inverter's own ramp into the stack's gate plus half of the
       ramp at its input, which the NAND3 pulls down through three NMOS in
       series.

The sense's own reset stack is no longer the reference of V_trip, because
the sizing widens it until X resets in time (section 1.1). The ngspice
figure is read the same way, by a DC sweep of the line into a sense whose
X is loaded by the reference stack (``trip_ref``), in 10 mV steps.

The comparison with ngspice gave three corrections to the plan's model. The
inner node of finding R9 does not load the line above VDD - Vth, which at
ss lies above the trip point, so t_miss sees little of it. The ramps of the
search line, MATCH and the error line each add about half their length to
the stage they drive. The NAND4's rising output is driven by one PMOS, and
its logical effort with a parasitic delay of four counted its own drains
twice, which put t_err 47 % over ngspice.

3. Hand model against ngspice
=============================

The table below compares the two at the committed widths, at ss. The
ngspice figures come from the final run of the size run of section 4.1
(2026-12-21, run 3) on the drawn and extracted row. The hand figures are
computed with the wiring constants of section 1.2, which were re-read from
the extraction at the committed compare row of 0.61 um after that run. Run 3
itself printed them with the constants of the 0.63 um row (C_ML 29.35 fF,
t_pre 223.9 ps, t_miss 283.4 ps, t_err 166.5 ps, 2033 fJ). The same
comparison is the test ``tests/test_hand_model.py``, which runs the final
deck again and fails when a ratio leaves 0.7 to 1.3. C_ML is read from row
C, whose line is drained by a 20 uA source from VDD to the trip point.
t_pre runs from the precharge clock at 50 % to the line at 95 %, t_miss
from the search line at 50 % to the line at the trip point, and t_err from
MATCH at 50 % to the NAND4 output at 50 %.

.. list-table::
   :header-rows: 1
   :widths: 25 15 15 15 15

   * - Quantity
     - Hand
     - ngspice
     - Unit
     - Ratio
   * - C_ML
     - 28.66
     - 28.49
     - fF
     - 1.01
   * - V_trip
     - 0.774
     - 0.713
     - V
     - 1.09
   * - t_pre
     - 219.9
     - 242.6
     - ps
     - 0.91
   * - t_miss
     - 277.4
     - 320.1
     - ps
     - 0.87
   * - t_err
     - 166.1
     - 170.6
     - ps
     - 0.97
   * - E of the cycle
     - 2020
     - 2461
     - fJ
     - 0.82

The energy is the figure nearest a bound. The hand model counts the lines
that the cycle charges and the senses' internal nets, while the deck's
supply also charges the extracted wiring inside the senses and the row's
periphery and carries the second search's first precharge. For t_miss the
hand model takes the stack's saturation current over the whole swing, while
the line falls below VDD - Vth and its stack leaves saturation before the
trip point.

4. Chosen sizes
===============

The widths below are those of ``sizes/sky130.json``. Every length is
0.15 um unless given. The range is the one in which the refinement moves a
width.

.. list-table::
   :header-rows: 1
   :widths: 44 14 20 22

   * - Device
     - W (um)
     - Range (um)
     - Drawn
   * - ``ml_pre.ml``
     - 2.68
     - 0.42 to 3.00
     -
   * - ``ml_pre.pl``
     - 0.85
     - 0.42 to 1.50
     -
   * - ``cam_bit`` compare and reset row
     - 0.61
     - 0.56 to 0.64
     - together
   * - ``ml_sense.sense_p``, low threshold, L 0.35 um
     - 2.72
     - 1.00 to 3.80
     -
   * - ``ml_sense.pass_p``, low threshold, L 0.35 um
     - 1.48
     - 1.00 to 3.15
     - at most sense_p
   * - ``ml_sense.reset_n``, reset stack of X
     - 0.91
     - 0.84 to 1.04
     - two fingers
   * - ``ml_sense.out_p``, OUT inverter PMOS
     - 3.15
     - 1.00 to 3.15
     - two fingers
   * - ``ml_sense.miss_p``, MISS inverter PMOS
     - 3.13
     - 1.00 to 3.15
     - two fingers
   * - ``perr_gate.match``, VSS-side device
     - 4.40
     - 0.84 to 4.65
     - two fingers
   * - ``perr_gate.parity``, line-side device
     - 3.28
     - 0.84 to 4.65
     - two fingers
   * - ``perr_merge.nand_p``, PMOS of the merging NAND4
     - 3.27
     - 0.84 to 4.00
     -
   * - ``perr_merge.precharge``, error-line precharge
     - 2.50
     - 0.84 to 3.00
     -

The widths that do not move are listed below.

.. list-table::
   :header-rows: 1
   :widths: 60 40

   * - Device
     - W (um)
   * - ``perr_gate.inner``, inner-node precharge
     - 0.42
   * - ``perr_merge`` keeper (L 1.0 um), its feedback inverter and NAND4 NMOS
     - 0.42, 0.42/0.42, 0.84
   * - ``ml_sense`` logic, OUT_H drive, clock inverter and NAND3 NMOS
     - 0.84/0.42, 1.26/0.64, 1.26/0.84, 0.64
   * - ``ml_sense.out_n``, ``ml_sense.miss_n``
     - 0.64, 0.64

``ml_sense.out_p`` is at its greatest width, the most that the sense holds
at the row height of the narrowest compare row, and ``miss_p`` is one grid
step under it. Both drive the error stack's gates through the row's
wiring, so a wider sense would buy parity delay. No other chosen width is
at a bound. The ``perr_merge`` section sizes ``err_load``. It belongs to
``ctrl``, whose ``err_merge`` is not drawn yet.

The final sizes at the four checked points are given below, with SE
1.20 ns after CLK falls and h = 0.33, from the size run of section 4.1.
The margins are those of its final run without mismatch, at the sized SE
and with SE one step early. The size command does not print SE to MATCH or
the reset of the senses, so those rows come from the same final deck, run
again without the bisection at the committed sizes on 2026-12-21 (``refine.final_run`` of the package at each point, 105 to 181 s side by side), which
repeated every other timing figure of the table.

.. list-table::
   :header-rows: 1
   :widths: 36 16 16 16 16

   * - Figure
     - tt
     - ss
     - ss, -40 C
     - ff
   * - t_low (ns)
     - 1.488
     - 1.619
     - 1.606
     - 1.420
   * - t_high (ns)
     - 0.693
     - 0.756
     - 0.794
     - 0.658
   * - Cycle at h = 0.33 (ns)
     - 2.221
     - 2.417
     - 2.406
     - 2.120
   * - SE to MATCH (ps)
     - 127.3
     - 198.6
     - 186.0
     - 90.1
   * - MATCH to PERR (ps)
     - 110.9
     - 170.6
     - 170.4
     - 80.2
   * - X of the later sense at 10 % of VDD, after CLK rises (ps)
     - 626.4
     - 731.7
     - 696.3
     - 588.3
   * - Reset reserve before CLK falls (ps)
     - 198.6
     - 93.3
     - 128.7
     - 236.7
   * - MATCH of the match after a miss (V)
     - 1.802
     - 1.600
     - 1.599
     - 1.952
   * - MATCH_H when the encoder starts (V)
     - 1.800
     - 1.600
     - 1.600
     - 1.950
   * - PE in the match after a miss, greatest (V)
     - 0.067
     - 0.092
     - 0.064
     - 0.050
   * - Miss margin (mV)
     - 993.2
     - 468.8
     - 553.7
     - 1310.5
   * - Miss margin, SE one step early (mV)
     - 865.7
     - 289.6
     - 412.6
     - 1237.3
   * - Match margin (mV)
     - 595.7
     - 583.5
     - 787.6
     - 588.9

The cycle of the word row is 2.417 ns, set by t_low at ss. t_high is set
by the error line after row B's parity error, back at 95 % 756 ps after
CLK rises at ss and 794 ps at -40 C. MATCH to PERR is longest at ss, 9.4 ps
under the 180 ps of section 1.3, and the reset reserve is least at ss,
93.3 ps, with SE falling 0.25 ns after CLK rises. The miss margins at tt
and ff are large because the testbench keeps the ss SE delay at every
corner, while ``se_gen`` moves SE with the corner (section 7). The margin
with SE one step early is 289.6 mV at ss, over the target of section 5.

4.1 Size runs on the extracted row
----------------------------------

Once the deck took the drawn and extracted row, the size command was run
three times on 2026-12-21 on the 8-core machine, each run starting from the
sizes that the run before had written. Runs 1 and 2 used the default of
three generations after the first (54 evaluations) and the margin target of
184.5 mV that the sizes file then held. Run 3 used five generations
(80 evaluations) and the target of 252.6 mV from the ss sigma of 64.2 mV,
which the trim bench's Monte Carlo run had measured at run 2's sizes::

    jonmatchsizer size --kit sky130 --words 16 --bits 8 --valid --parity --generations 5

The runs are compared below, with the figures of each run's final run at ss
and its check at ss with -40 C.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - Run 1
     - Run 2
     - Run 3
   * - Margin target (mV)
     - 184.5
     - 184.5
     - 252.6
   * - t_low, ss (ns)
     - 1.723
     - 1.572
     - 1.619
   * - t_high, ss (ns)
     - 0.758
     - 0.757
     - 0.756
   * - h
     - 0.32
     - 0.34
     - 0.33
   * - Cycle (ns)
     - 2.533
     - 2.382
     - 2.417
   * - MATCH to PERR, ss (ps)
     - 174.4
     - 174.3
     - 170.6
   * - MATCH to PERR, ss at -40 C (ps)
     - 173.4
     - 174.0
     - 170.4
   * - Miss margin at the sized SE, ss (mV)
     - 593.8
     - 404.8
     - 468.8
   * - Evaluations that met every limit
     - 1 of 54
     - 2 of 80
     - 4 of 80
   * - Wall time (s)
     - 1183
     - 1076
     - 967

Run 1 wrote sizes whose cycle, 2.533 ns, was over the limit, because the
command then printed such a cycle and did not refuse it. It now fails
instead. Run 3's sizes are the committed set. Of its 80 evaluations, 19
were refused before ngspice ran, because ``pass_p`` came out wider than
``sense_p``, which the sense's layout cannot draw, and 6 gave no figures
because ML was not back at 95 % of VDD within the deck. One failed LVS in
the extraction, because ``ml_pre`` at its widths placed the PCB contact
under the VDD column at the cell's edge, which the gates' poly bar does not
reach. The contact now goes under a VDD column between the gates (cell
notes, section 7.1), and ``tests/test_row_tiling.py`` draws and extracts the
cell with one device in one finger beside the other in two, both ways
round, and the extraction must pass LVS.

The Monte Carlo run at run 3's own sizes later gave an ss sigma of
46.5 mV, so the ss target is now 199.5 mV (section 5). The
committed sizes hold 289.6 mV with SE one step early at ss, over it, and
the size command was not run again at the lower target.

4.2 Match straight after a miss
-------------------------------

Before this change the sense's reset waited for SE to fall, and at ss SE
fell 468 ps after CLK rose, so a row that missed read a miss again in the
next search (finding R19). ``se_drv`` now brings SE down within 0.25 ns of
CLK rising (cell notes, section 10), and the reset stack is sized by the
refinement. The table of section 4 gives the reset of both senses of row A
at every point, and ``tests/test_word_cases.py`` holds MATCH, MATCH_H and
PE of the second search at ss 100 C and -40 C on the committed sizes.

The ``row`` bench runs the drawn and extracted ``cam_word`` through a
match whose parity fails, a one-bit miss and the first match again, with
an ideal SE at the sized 1.20 ns that falls 0.25 ns after CLK rises, at
2.5 ns and h = 0.33. It reads MATCH_H of the third search at the latest
time at which the encoder may start, 0.42 ns before the end of the next
high phase, and the sign-off holds MATCH and MATCH_H of that search to
90 % of VDD at every corner (rows ``row_match_after_miss`` and
``row_held_after_miss``). The figures below come from ``signoff sim
signoff/cam16x10_sky130.toml row --samples 0`` on 2026-12-21 (215 s for
the three corners), and from the same command with ``--corner ss --at
temp=-40`` (127 s) and ``--corner ff --at temp=100 --at vdd=1.6``
(138 s).

.. list-table::
   :header-rows: 1
   :widths: 34 13 13 13 13 14

   * - Figure
     - tt
     - ss
     - ff
     - ss, -40 C
     - ff, 100 C, 1.60 V
   * - MATCH of the third search (% of VDD)
     - 100.1
     - 100.0
     - 100.2
     - 100.0
     - 100.0
   * - MATCH_H at the encoder's start (% of VDD)
     - 100.0
     - 100.0
     - 100.0
     - 100.0
     - 100.0
   * - SE to MATCH_H at 50 %, third search (ps)
     - 309.9
     - 479.1
     - 223.3
     - 514.6
     - 293.6
   * - SE to MATCH (ps)
     - 127.3
     - 198.6
     - 90.1
     - 186.0
     - 132.8
   * - MATCH to PERR (ps)
     - 101.0
     - 154.6
     - 73.0
     - 151.8
     - 110.0
   * - Miss margin (mV)
     - 991.7
     - 465.8
     - 1309.6
     - 552.3
     - 949.2
   * - Match margin, third search (mV)
     - 579.6
     - 545.4
     - 577.2
     - 749.5
     - 338.4

MATCH_H is slow to take a match after a held miss. At ss it crosses half
supply 479.1 ps after SE, 4 ps after CLK rises, and at ss -40 C 40 ps
after CLK rises, so a first version of the bench that read it as CLK rose
found 0.69 V at ss and 0.02 V at ss -40 C. In the extracted sense at ss
SEB falls 122 ps after SE, Z rises 162 ps later through the slave's
two-high PMOS of ``logic_p`` and ZB falls 142 ps after that through a
0.42 um NMOS that drives the OUT_H inverter (``drive_p``, ``drive_n``).
The encoder may start up to 0.405 ns after CLK rises at h = 0.33, so the
held match is in time, but the slave path uses minimum logic devices and
is left for the issue that builds the encoder. The row bench's MATCH to
PERR is 16 ps shorter at ss than the sizing deck's. Its error line carries
one simulated row and the other rows' drains as a capacitance, where the
sizing deck simulates three rows, and the difference was not studied
further.

5. Margin under mismatch
========================

The margin target at a corner is 60 mV plus three times that corner's
sigma of the margin (finding R21). Each sigma comes from a 20-sample run of
the ``trim`` bench at the corner, in which every sample draws the mismatch
of the extracted ``se_gen``, the word row and both
decision copies together, so the spread of SE enters the margin. The runs
were made outside CI on 2026-12-21 at the committed sizes as::

    signoff sim signoff/cam16x10_sky130.toml trim --samples 20 --corner C

one corner at a time on the 8-core machine. A sample's margin is bisected
at the code stored for its corner when it ran, so a sigma belongs to one
code. The sizes file holds each corner's sigma with that code and the run
(``margin.corners``), and ``jonmatchsizer size`` and ``jonmatchsizer trim``
refuse a corner whose sigma names no such run with at least 20 samples.
The stored sigmas and the targets that follow are given below.

.. list-table::
   :header-rows: 1
   :widths: 16 16 22 22 24

   * - Corner
     - Code
     - Sigma (mV)
     - Target (mV)
     - Run (2026-12-21)
   * - tt
     - 1
     - 50.6
     - 211.8
     - 897 s
   * - ss
     - 0
     - 46.5
     - 199.5
     - 820 s
   * - ff
     - 3
     - 56.2
     - 228.6
     - 1253 s


The tables below give the figures of each run, one table per corner and
code. The nominal figure is that of the run without mismatch that each
command makes as well. The mean and sigma are those of the 20 samples, and
the least sample is the smallest of them. The miss side sets the margin at
every point.

.. list-table:: tt, code 1, 20 samples
   :header-rows: 1
   :widths: 30 14 14 14 14 14

   * - Figure
     - Nominal
     - Mean
     - Sigma
     - Mean - 3 sigma
     - Least sample
   * - Miss margin (mV)
     - 225.1
     - 221.5
     - 50.62
     - 69.6
     - 110.1
   * - Match margin (mV)
     - 620.7
     - 622.8
     - 14.10
     - 580.5
     - 597.0
   * - SE after CLK falls (ps)
     - 787.3
     - 787.7
     - 8.59
     - 761.9
     - 768.2
   * - Reset reserve, least code (ps)
     - 224.6
     - 222.9
     - 3.29
     - 213.0
     - 216.0

.. list-table:: ss, code 0, 20 samples
   :header-rows: 1
   :widths: 30 14 14 14 14 14

   * - Figure
     - Nominal
     - Mean
     - Sigma
     - Mean - 3 sigma
     - Least sample
   * - Miss margin (mV)
     - 252.6
     - 248.9
     - 46.46
     - 109.5
     - 138.2
   * - Match margin (mV)
     - 549.5
     - 549.7
     - 15.04
     - 504.6
     - 525.6
   * - SE after CLK falls (ps)
     - 1045.5
     - 1046.0
     - 13.57
     - 1005.3
     - 1015.3
   * - Reset reserve, least code (ps)
     - 104.3
     - 95.8
     - 9.92
     - 66.0
     - 76.6

.. list-table:: ff, code 3, 20 samples
   :header-rows: 1
   :widths: 30 14 14 14 14 14

   * - Figure
     - Nominal
     - Mean
     - Sigma
     - Mean - 3 sigma
     - Least sample
   * - Miss margin (mV)
     - 233.0
     - 229.0
     - 56.15
     - 60.6
     - 108.2
   * - Match margin (mV)
     - 631.0
     - 633.1
     - 13.65
     - 592.2
     - 610.8
   * - SE after CLK falls (ps)
     - 658.9
     - 659.0
     - 5.99
     - 641.1
     - 645.4
   * - Reset reserve, least code (ps)
     - 260.4
     - 259.0
     - 1.59
     - 254.2
     - 255.5

.. list-table:: tt, code 2, 20 samples
   :header-rows: 1
   :widths: 30 14 14 14 14 14

   * - Figure
     - Nominal
     - Mean
     - Sigma
     - Mean - 3 sigma
     - Least sample
   * - Miss margin (mV)
     - 359.8
     - 355.6
     - 51.73
     - 200.4
     - 238.4
   * - Match margin (mV)
     - 614.0
     - 616.5
     - 13.86
     - 574.9
     - 593.6
   * - SE after CLK falls (ps)
     - 827.5
     - 827.7
     - 9.86
     - 798.1
     - 805.3
   * - Reset reserve, least code (ps)
     - 224.6
     - 222.9
     - 3.29
     - 213.0
     - 216.0

.. list-table:: ff, code 4, 20 samples
   :header-rows: 1
   :widths: 30 14 14 14 14 14

   * - Figure
     - Nominal
     - Mean
     - Sigma
     - Mean - 3 sigma
     - Least sample
   * - Miss margin (mV)
     - 382.7
     - 379.5
     - 56.75
     - 209.2
     - 255.3
   * - Match margin (mV)
     - 627.6
     - 628.8
     - 12.89
     - 590.1
     - 607.5
   * - SE after CLK falls (ps)
     - 684.4
     - 684.6
     - 6.82
     - 664.2
     - 668.9
   * - Reset reserve, least code (ps)
     - 260.4
     - 259.0
     - 1.59
     - 254.2
     - 255.5


The first three tables are those of the stored codes. The last two come
from runs made before the trim at tt and ff had moved one code down, with
codes 2 and 4 stored there. The sigma grows by 1 to 2.2 % from one code to
the next, while the nominal margin grows by 135 to 150 mV a code. A sigma
from the code above would have admitted the code below at both corners
(tt: a target of 215.2 mV against 225.1 mV at code 1; ff: 230.2 mV against
233.0 mV at code 3), so each corner's sigma was measured again at the code
that the trim then chose. The trim runs of section 7.4 store those same
codes with the sigmas of their own codes. At ff the nominal margin of code
3 is 4.4 mV over its target, about one step of the bisection (2 V in nine
steps, 3.9 mV), and mean minus 3 sigma is 60.6 mV.

SE spreads by 8.6 ps sigma at tt, 13.6 ps at ss and 6.0 ps at ff at the
stored codes. The reset reserve, the least over both senses and every
code, keeps 213 ps at tt, 66 ps at ss and 254 ps at ff at mean minus
3 sigma, so every sample's senses reset before the next search.

The match side, which the bench measures in the match straight after the
miss, has its mean between 549 and 634 mV at every point, so the miss side
sets the margin everywhere. The runs loaded the search lines with the wiring density
of the 0.63 um compare row (section 1.2).

The ``row`` bench also runs a match straight after a one-bit miss (its
third search), with SE held at the sized delay. Its 20 samples at tt run
in every sign-off (``row_miss_margin`` and ``row_match_margin``). In the
sign-off run of 2026-12-21 at the committed sizes they gave 934.7 mV on the
miss side and 552.2 mV on the match side at mean minus 3 sigma. Its
20-sample runs at ss and ff were made at the sizes before this change and
were not run again.

The first sizing of the word row used a skewed inverter and a clocked
latch. Under a run of the same kind on the schematic, with the sense sized
for speed alone, its miss margin at ss was 7.1 mV at mean minus 3 sigma
(finding R12), and the sizes assumed a sigma of 15 mV from an area
estimate.

6. Run time and ngspice start-up
================================

On the 8-core machine the three size runs of section 4.1 took 1183 s,
1076 s and 967 s of wall time on 2026-12-21, against an aim of 60 s. Run 3
spent 62 CPU-minutes in 16 minutes, about four cores on average. Each
evaluation writes the netlists, draws ``cam_word`` and ``ml_sense`` in
Magic and extracts them with ``signoff extract`` before its ngspice run, so
it takes about 45 CPU-seconds, and the 13 members of a generation run side
by side. The command runs no Monte Carlo sample itself. It reads the
sigma stored with the sizes.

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
line. SE falls through a path of its own once CLK rises, a 16 um PMOS on
CLKB beside the clocked gate's own, so the row senses reset in time for the
next search (finding R19).

The replica is a word row and its sense the row sense's front, so on its
own it decides about when the slowest missing row does, and SE then comes a
whole driver later. With SLR rising with the data search lines, 0.42 ns
after CLK falls, exploratory runs of the schematic trim bench at ss put SE
0.91 to 0.93 ns after CLK falls at code 0, where the row's miss margin was
already 268 to 314 mV, so no code was early (finding R16). SLR is therefore
driven off the clock buffer by a gate of its own, which loads one compare
device instead of sixteen rows, and the testbenches put it 0.21 ns after
CLK falls, the ss delay of the two-stage clock buffer (jonmatchsizer
architecture, section 5.3). Like the data search lines, it keeps its ss
delay at every corner.

The first load units sat behind minimum transmission gates, and a unit
moved SE by 40 ps against 113 ps from the hand calculation (finding R17).
The committed units are 1.4 um by 0.45 um NMOS gates behind switches of
0.84 um (PMOS) and 0.42 um (NMOS), each node precharged with the line by a
0.95 um PMOS on PCB (finding R18), so the step stays under a tenth of the
delay.

7.2 The trim bench
------------------

The ``trim`` bench drives the extracted ``se_gen`` at every code into the
extracted ``cam_word`` and the senses of the other fifteen rows on SE. It
runs three searches at the stored h and 2.5 ns: a match whose parity fails,
a one-bit miss whose parity holds, and the first match again straight after
the miss. Each code is decided by one run with two decision copies at the
corner's margin target, one on each side. The margins themselves are
bisected, in 9 steps over the bench's span, at the code stored for the
corner alone. Per code the bench prints SE after CLK falls in the second
search (``se_ps``) and in the first (``se_first_ps``), SE's fall after CLK
rises, the low phase from CLK falling to PERR at 50 % with the latch's
set-up of 50 ps, and the reserve of each sense, the time by which its X is
below 10 % of VDD before CLK falls for the third search. The bench reads
the corner's code and target from the table that ``jonmatchsizer netlist``
writes, by the locked ``corner_id``, and stops at a corner that has no code.

Deciding each code by one search at the target, instead of bisecting the
margin at all eight, brought a corner's run from 14 to 22 minutes on
another 8-core machine to 88 to 108 s for the trim command at one corner and 316 s for the bench at all three corners side by side on this 8-core machine (sections 7.3 and 7.4).

7.3 Codes per corner
--------------------

The figures per code are given below, from ``signoff sim signoff/cam16x10_sky130.toml trim --samples 0`` on 2026-12-21 at the stored codes and targets, 316 s for the three corners side by side on the 8-core machine. The low phase must
fit (1 - h) of 2.5 ns, 1675 ps at h = 0.33. A code passes when both copies
at the corner's target decide as their rows should.

.. list-table::
   :header-rows: 1
   :widths: 10 10 10 10 10 10 10 10 10 10

   * - Code
     - SE, tt (ps)
     - Low phase, tt (ps)
     - Meets, tt
     - SE, ss (ps)
     - Low phase, ss (ps)
     - Meets, ss
     - SE, ff (ps)
     - Low phase, ff (ps)
     - Meets, ff
   * - 0
     - 747.9
     - 1077.9
     - no
     - 1045.6
     - 1508.8
     - yes
     - 583.5
     - 871.2
     - no
   * - 1
     - 787.4
     - 1105.3
     - yes
     - 1114.5
     - 1575.8
     - yes
     - 606.9
     - 876.0
     - no
   * - 2
     - 827.5
     - 1142.7
     - yes
     - 1183.7
     - 1644.2
     - yes
     - 632.1
     - 883.7
     - no
   * - 3
     - 870.3
     - 1184.7
     - yes
     - 1257.3
     - 1716.8
     - yes
     - 658.9
     - 901.0
     - yes
   * - 4
     - 910.5
     - 1224.5
     - yes
     - 1325.7
     - 1784.9
     - yes
     - 684.4
     - 922.2
     - yes
   * - 5
     - 954.3
     - 1268.7
     - yes
     - 1400.6
     - 1859.0
     - yes
     - 711.6
     - 948.7
     - yes
   * - 6
     - 996.2
     - 1311.1
     - yes
     - 1472.3
     - 2105.0
     - yes
     - 738.2
     - 975.0
     - yes
   * - 7
     - 1039.7
     - 1354.9
     - yes
     - 1543.5
     - 2105.0
     - yes
     - 765.9
     - 1001.8
     - yes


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
     - 4.80
     - 5.65
     - 4.05
   * - ``trim.code`` (0 to 7)
     - 1
     - 0
     - 3
   * - Target (mV)
     - 211.8
     - 199.5
     - 228.6
   * - Miss margin at the stored code (mV)
     - 225.8
     - 252.3
     - 232.1
   * - Match margin at the stored code (mV)
     - 620.4
     - 547.6
     - 629.9
   * - SE falling after CLK rises (ps, at most 250)
     - 166.7
     - 238.8
     - 129.6
   * - Reset reserve, least over the codes (ps)
     - 224.6
     - 104.3
     - 260.4
   * - Low phase left at the stored code (ps)
     - 569.7
     - 166.2
     - 774.0

At ss every code meets the target, and code 0 is stored. Codes 0 to 2 fit
the low phase there, code 3 takes 1716.8 ps and codes 6 and 7 do not bring
PERR up within the run, so their low phase is taken at its end. At tt code 0
and at ff codes 0 to 2 miss the target. SE falls within 0.25 ns of CLK
rising at every code and corner, latest at ss with 238.8 ps, and both
senses reset at least 104.3 ps before CLK falls. In the first search, which
starts from the operating point, SE comes 15 to 20 ps later than in the
second at tt, 40 to 48 ps at ss and 6 to 11 ps at ff (``se_first_ps``).
The bench takes the second.

The sign-off's own schematic run of the bench stops on subcircuits that it
writes twice (a tool row of the open items). The same deck run on the
project's schematic netlists at ss, one run a code on 2026-12-21 (14 s
each), gives SE 805.6 ps after CLK falls at code 0, 240 ps earlier than on
the drawn cells, and meets the target only from code 1. The schematic
row's line falls sooner as well, but by less than SE moves, so a code
chosen on the schematic would be one code later than the drawn cells need
at ss.
``tests/test_trim_command.py`` runs that deck at the stored code of ss and
holds its SE, its low phase and its reset, but not its decision.

7.4 Trim command
----------------

``jonmatchsizer trim --kit sky130 --corner C`` draws and extracts
``cam_word``, ``ml_sense`` and ``se_gen`` at the sizes of the sizes file,
bisects over the codes with one run of the trim bench's deck per visited
code, and stores the least code that meets the corner's target in the
``trim`` section of the sizes file. It refuses, with exit status 1, a
search in which no code meets the target and a code whose low phase does
not fit. A corner without a sigma run, an unknown corner or kit, and a
missing ngspice end it with one line and exit status 2. When the corner's
sigma was measured at another code than the one stored, it says so, because
the Monte Carlo run takes the stored code and can only follow the trim.

The command was run at the three corners on 2026-12-21 with the stored
sigmas of section 5, the three runs side by side on the 8-core machine.
The runs are listed below.

.. list-table::
   :header-rows: 1
   :widths: 12 28 14 14 32

   * - Corner
     - Codes visited
     - Stored
     - Time (s)
     - Low phase at the stored code (ps)
   * - tt
     - 4, 2, 1, 0
     - 1
     - 104
     - 1105.3
   * - ss
     - 4, 2, 1, 0
     - 0
     - 100
     - 1508.8
   * - ff
     - 4, 2, 3
     - 3
     - 84
     - 901.5

The three runs stored the codes at which the sigmas of section 5 were
measured, so none of them printed the note of a code away from its sigma's
run. The trim bench of section 7.3 chose the same codes.

``tests/test_trim_command.py`` runs the command at ss on a copy of the
sizes file beside a run of every code on the cells that it drew, and
requires the same code.

7.5 One load unit against a hand calculation
--------------------------------------------

A unit adds its gate capacitance C_u to the replica line, with the
junctions that its two switches and its precharge PMOS add to the line and
the unit node. The stack current I_s must discharge that charge through the
swing from VDD to the sense's trip point, so one code moves SE by
(C_u + C_j) (VDD - V_trip) / I_s. At ss, with C_u = 1.484 fF/um x 1.4 um x
0.45 um / 0.15 um = 6.23 fF (the device data's gate capacitance per width at
0.15 um, scaled by length), C_j = 2 x 0.805 fF/um x 0.42 um + 0.548 fF/um x
(2 x 0.84 um + 0.95 um) = 2.12 fF, V_trip = 0.713 V and I_s = 280.5 uA/um x
0.61 um x 0.559 = 95.7 uA, this is 77.4 ps. The extracted trim bench gives
68.9 ps from code 0 to code 1 at ss (section 7.3), 0.89 of the hand figure. ``tests/test_trim_command.py``
holds the two within 30 %.

7.6 Crossings
-------------

The trim bench was run once at the crossings of the plan's corners, on the
extracted cells and without mismatch, with::

    signoff sim signoff/cam16x10_sky130.toml trim --samples 0 --corner ss --at temp=-40
    signoff sim signoff/cam16x10_sky130.toml trim --samples 0 --corner ff --at temp=100 --at vdd=1.6

They took 228 s and 219 s. The figures at the stored code of the corner
(0 at ss, 3 at ff) are listed below.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Figure
     - ss, -40 C
     - ff, 100 C, 1.60 V
   * - ``trim.codes``
     - 8
     - 8
   * - ``trim.step_pct`` (%)
     - 4.72
     - 4.19
   * - ``trim.code``, least code at the corner's target
     - 0
     - 1
   * - SE after CLK falls (ps)
     - 1004.6
     - 887.9
   * - SE falling after CLK rises (ps)
     - 223.7
     - 181.9
   * - Reset reserve, least over the codes (ps)
     - 146.5
     - 200.9
   * - Low phase left (ps)
     - 207.4
     - 453.7
   * - Miss margin (mV)
     - 283.9
     - 477.7
   * - Match margin (mV)
     - 755.1
     - 367.0

Both hold the three specification rows and every limit of the stretch
rows. At ff with 100 C and 1.60 V the ff code of 3 is two codes later than
that point needs, so its miss margin is large and its match margin, the
least of every trim point, is 367.0 mV. The passives at the opposite
extreme to the transistors were not run, because the cells hold no
resistor or capacitor device of the kit and the extracted wiring does not
change with the corner.

7.7 Open points
---------------

The testbenches hold the data search lines at 0.42 ns and SLR at 0.21 ns
after CLK falls at every corner, the ss delays of the plan's budget. The
drawn ``sl_drv`` and ``slr_drv`` give 376.0 ps and 81.9 ps at ss on their
extraction (Storage-and-compare cells, SKY130, section 13.5), so SLR comes
earlier than the benches assume, and the codes must be chosen again once
the benches take the drawn periphery. At ff the data lines come earlier
as well. The 50 ps set-up of the PERR latch is a budget
figure until ``err_merge`` is drawn. At ss the stored code is 0, the least,
so the trim cannot move SE earlier there.
