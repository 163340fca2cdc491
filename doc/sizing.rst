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

The wiring densities below come from ``signoff extract`` of ``cam_bit``
drawn with the compare row at its committed width of 0.49 um. Each is the
sum of every coupling capacitance on the net, over the cell's extent along
the line. ``tests/test_error_line.py`` extracts the built cells again and
holds the constants of ``jonmatchsizer/sizing/word.py`` to them within 3 %,
and the extracted compare width to the sizes file. At the earlier width of
0.62 um the densities were 0.569 fF (ML) and 1.307 fF (SL) per cell.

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
     - 0.578
     - 0.212
   * - SL
     - column
     - 5.47
     - 1.288
     - 0.235

The drawn row puts more on ML than its nine cells' own wiring. Its
periphery, the metal3 route of ML past the parity cell to its sense and the
neighbouring lines add 5.69 fF, so the extracted ``cam_word`` carries
10.89 fF of wiring on ML and 2.45 fF on PL. The testbench's rows carry
both, and the same test holds them to the extraction of ``cam_word``.

The error lines run down the sense column like SL and take its density.
They end at the merging NAND4, which will be placed in ``ctrl`` between
rows 7 and 8. The outer line of each half therefore passes every row
between its own and the middle, and takes two more row pitches into
``ctrl``. It is ten row pitches (54.7 um) long and carries 12.9 fF of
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
At the chosen sizes MATCH to PERR takes 182.4 ps at ss.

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
       gate of the sense PMOS for the share of the swing below VDD - |Vth|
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

The table below compares the two at the committed widths, at ss, from one
final run of the present testbench, whose rows carry the drawn row's wiring
(section 1.2), on 2026-12-20. The same comparison is the test
``tests/test_hand_model.py``, which fails when a ratio leaves 0.7 to 1.3.
C_ML is read from row C, whose line is drained by a 20 uA source from VDD
to the trip point. t_pre runs from the precharge clock at 50 % to the line
at 95 %, t_miss from the search line at 50 % to the line at the trip point,
and t_err from MATCH at 50 % to the NAND4 output at 50 %.

.. list-table::
   :header-rows: 1
   :widths: 25 15 15 15 15

   * - Quantity
     - Hand
     - ngspice
     - Unit
     - Ratio
   * - C_ML
     - 26.34
     - 25.80
     - fF
     - 1.02
   * - V_trip
     - 0.845
     - 0.785
     - V
     - 1.08
   * - t_pre
     - 204.3
     - 263.5
     - ps
     - 0.78
   * - t_miss
     - 288.5
     - 405.8
     - ps
     - 0.71
   * - t_err
     - 193.3
     - 182.4
     - ps
     - 1.06
   * - E of the cycle
     - 1820
     - 1867
     - fJ
     - 0.97

t_miss is the figure nearest the bound. The hand model takes the stack's
saturation current over the whole swing, while the line falls below
VDD - Vth and its stack leaves saturation before the trip point.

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
     - 0.97
     - yes
   * - ``cam_bit`` compare and reset row
     - 0.49
     - yes, together
   * - ``ml_sense.sense_p``, low threshold, L 0.35 um
     - 3.47
     - yes
   * - ``ml_sense.pass_p``, low threshold, L 0.35 um
     - 1.41
     - yes
   * - ``perr_gate.match``
     - 2.45
     - yes
   * - ``perr_gate.parity``
     - 2.13
     - yes
   * - ``perr_merge.nand_p``, PMOS of the NAND4 that merges the error lines
     - 2.47
     - yes
   * - ``perr_merge.precharge``, error-line precharge
     - 2.27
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
The parity gate's match device sits on that bound.

The ``perr_merge`` section sizes the error-line periphery of the testbench.
It belongs to ``ctrl``, which is not drawn yet. Its NAND4's PMOS is refined
because it sets how soon PERR follows a falling error line, and its
precharge because it sets how soon the line is back for the next search.

The final sizes at the four checked points are given below, with SE
1.102 ns after CLK falls and h = 0.35, from the size run that chose them,
whose testbench rows carried the storage cells' own ML wiring only. The
margins are those of the final run without mismatch, at the sized SE and
with SE one step early.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Figure
     - tt
     - ss
     - ss, -40 C
     - ff
   * - t_low (ns)
     - 1.317
     - 1.427
     - 1.419
     - 1.259
   * - t_high (ns)
     - 0.673
     - 0.735
     - 0.772
     - 0.642
   * - Cycle at h = 0.35 (ns)
     - 2.026
     - 2.196
     - 2.206
     - 1.937
   * - MATCH to PERR (ps)
     - 121.0
     - 182.4
     - 178.8
     - 88.0
   * - SE to MATCH (ps)
     - 93.8
     - 142.8
     - 138.5
     - 69.0
   * - Miss margin (mV)
     - 934.6
     - 402.3
     - 471.7
     - 1307.6
   * - Miss margin, SE one step early (mV)
     - 768.6
     - 260.7
     - 324.7
     - 1200.7
   * - Match margin (mV)
     - 485.4
     - 464.8
     - 680.7
     - 492.7

The cycle of the word row is 2.206 ns, set by the cold ss point. t_high is
set by the error line after row B's parity error, back at 95 % 735 ps after
CLK rises at ss and 772 ps at -40 C. The miss margins at tt and ff are
large because the testbench keeps the ss SE delay at every corner, while
the replica of ``se_gen`` will move SE with the corner. SE to MATCH takes
142.8 ps at ss against the plan's 100 ps for the row latch.

MATCH of row B falls 166.7 ps after CLK rises at ss, 283 ps before PCB
starts the precharge of the error line (case C2 of the design review
record).

With the drawn row's wiring on its rows, the present testbench gives at ss
a miss margin of 292.5 mV, a match margin of 444.8 mV and, with SE one step
early, 147.0 mV, under the 184.5 mV target. The cycle stays at 2.196 ns at
h = 0.35 and MATCH to PERR at 182.4 ps. The sizes that meet the target with
that wiring are those of section 4.1.

4.1 Sizing at the drawn row's wiring
------------------------------------

The committed sizes were chosen with the storage cells' own ML wiring,
5.2 fF for the nine cells. The drawn ``cam_word`` carries 10.89 fF on ML
(section 1.2), and the testbench now carries that. Run again with it, on
2026-12-20 in 504 s, the command chose the sizes below, with a cycle of
2.217 ns at h = 0.38, SE 1.039 ns after CLK falls, MATCH to PERR 193.6 ps
at ss and 194.5 ps at ss with -40 C, and 184.6 mV with SE one step early
at ss, on the target. Only one of its 41 evaluations met every limit.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Device
     - Committed (um)
     - At the row's wiring (um)
   * - ``cam_bit`` compare and reset row
     - 0.49
     - 0.63
   * - ``ml_pre.ml``, ``ml_pre.pl``
     - 2.75, 0.97
     - 2.57, 0.66
   * - ``ml_sense.sense_p``, ``pass_p``
     - 3.47, 1.41
     - 3.69, 1.37
   * - ``perr_gate.match``, ``parity``
     - 2.45, 2.13
     - 2.35, 1.82
   * - ``perr_merge.precharge``, ``nand_p``
     - 2.27, 2.47
     - 2.05, 3.67

At those widths the layout scripts of ``ml_pre`` and ``perr_gate`` first
broke the local-interconnect spacing (li.3, 0.17 um) in one place each,
where a gate contact was placed at a fixed offset from a diffusion whose
contacts then sat lower. The scripts now place those contacts from the
neighbouring contacts, and ``tests/test_row_tiling.py`` draws both cells
clean from this set (``tests/cases/sky130_taller_row.json``). The set was
found too late in this run for the extracted row to be run under mismatch
at it, so the committed sizes stay those of the run before, and the margins
of section 5 are those of the drawn row at the committed sizes.

5. Margin under mismatch
========================

The margin target is 60 mV plus three times the sigma stored with the
sizes, 41.5 mV, so the target is 184.5 mV. That sigma is the miss side's in
a 20-sample run of the ``row`` bench at ss on the schematic, on the
committed device sizes, with the copies' decisions read at OUT_H and the
sizing's ML wire on the row (the bench as it stood for the sizing).

The tables below come from the ``row`` bench on the drawn and extracted
``cam_word``, with extracted decision copies, run as::

    signoff sim signoff/cam16x10_sky130.toml row --samples 20 --corner C

for C in tt, ss and ff, on 2026-12-20, with the committed sizes. Each
sample has its own mismatch draw of every device of the row and of both
copies, and the offsets are bisected inside the sample's run, over 2.0 V in
12 steps. The bench keeps the ss SE delay at every corner, as the sizing
testbench does.

The margins are given below, one table per corner, in mV. The least
sample is the smallest of the 20.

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
     - 838.4
     - 824.3
     - 35.9
     - 716.5
     - 738.3
   * - Match
     - 554.7
     - 552.4
     - 10.5
     - 520.8
     - 524.4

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
     - 245.1
     - 227.6
     - 45.8
     - 90.1
     - 126.5
   * - Match
     - 535.2
     - 532.5
     - 11.7
     - 497.6
     - 502.4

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
     - 1244.1
     - 1238.0
     - 17.0
     - 1187.0
     - 1196.3
   * - Match
     - 555.7
     - 553.7
     - 9.7
     - 524.5
     - 527.8

Both margins reach 60 mV at mean minus 3 sigma at every corner on the
extracted row. The project's goal of 150 mV at the worst corner is missed
by the miss side at ss, 90.1 mV, because the drawn row's ML carries
10.89 fF of wiring where the sizing assumed 5.2 fF. The sizes of section
4.1, chosen with that wiring, have not been run under mismatch yet.

The same bench on the schematic, without the drawn wiring, is compared
with the extracted row at ss, without mismatch, below.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure at ss, no mismatch
     - Schematic
     - Extracted
     - Ratio
   * - Miss margin (mV)
     - 519.5
     - 245.1
     - 0.47
   * - Match margin (mV)
     - 496.1
     - 535.2
     - 1.08
   * - t_miss of the far-end bit (ps)
     - 251.9
     - 384.8
     - 1.53
   * - SE to MATCH (ps)
     - 142.6
     - 187.5
     - 1.31
   * - MATCH to ERR (ps)
     - 107.3
     - 135.2
     - 1.26
   * - Energy of the miss cycle (fJ)
     - 1082.5
     - 1232.4
     - 1.14
   * - Sense trip point (V)
     - 0.785
     - 0.760
     - 0.97

The commands were ``signoff sim signoff/cam16x10_sky130.toml row --samples 0
--corner ss``, with and without ``--schematic``. The extracted row is slower
in every path, because its ML carries 10.89 fF of wiring and the extracted
senses and error stack carry their own.

The crossings of the corners were run once on the extracted row, without
mismatch, with the same bench::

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
     - 355.5
     - 766.6
   * - Match margin (mV)
     - 750.5
     - 317.9
   * - t_miss of the far-end bit (ps)
     - 383.1
     - 318.3
   * - SE to MATCH (ps)
     - 179.2
     - 124.7
   * - MATCH to ERR (ps)
     - 126.4
     - 98.3

The first sizing of the word row used a skewed inverter and a clocked
latch. Under a run of the same kind on the schematic, with the sense sized
for speed alone, its miss margin at ss was 7.1 mV at mean minus 3 sigma
(finding R12), and the sizes assumed a sigma of 15 mV from an area
estimate.

Before the row was drawn, the same 20-sample runs on the schematic, with
the decisions read at OUT_H and the sizing's ML wire on the row, gave
853.4, 245.0 and 1260.3 mV at mean minus 3 sigma on the miss side at tt,
ss and ff, and 445.4, 425.8 and 455.3 mV on the match side.

6. Run time and ngspice start-up
================================

On the 8-core machine the command took 351 s of wall time on 2026-12-20,
for 41 evaluations, the final run and the three checks, against an aim of
60 s. The four runs before it, from the first sizing's sizes and then from
their own results, took 219 s, 305 s, 255 s and 199 s.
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
