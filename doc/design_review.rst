..
   ---------------------------------------------------------------------------
   design_review.rst
   Review findings and the runs that cover them
   ---------------------------------------------------------------------------

=====================
Design review record
=====================

1. Findings of the first review
===============================

Before any design work, a review of the plan found eleven failing cases.
Each row below gives the case, its severity, the fix that the design carries
and the test or sign-off run that covers it. A part that does
not exist yet is marked "not built yet", and its open item stands in
``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 30 25

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - PL trips about 200 ps before ML on a one-bit-off row at ss, while a
       transparent latch still shows MATCH high, so PERR is set falsely.
     - serious
     - MATCH and PE are return-to-zero, low until SE. A held copy, MATCH_H,
       feeds the encoder.
     - ``ml_sense`` drives MATCH and PE return-to-zero and MATCH_H held
       (``tests/test_periphery.py``, ngspice run of the sense). In the sizing
       deck row A misses by one bit with its parity line failing too, and
       the error line falls only through row B. The pattern case and the
       ``parity_after_match`` row are not built yet.
   * - R2
     - At 50 % duty PERR is precharged away after it settles, the latches
       reopen onto precharged lines, and evaluation overruns the low phase.
     - serious
     - Search pipelined over two cycles, output register loaded at CLK
       falling, PERR latch closed at CLK rising, fixed high share h.
     - not built yet
   * - R3
     - A static NAND2 output pulls a precharged wired-OR low on every
       error-free row, and four stages miss 200 ps.
     - serious
     - Each row's 2-high stack (MATCH at the line, PE at VSS) is the dynamic
       NAND on a precharged error line. The plan's two 8-row lines merged by
       a NAND2 became four 4-row lines merged by a NAND4 (finding R15).
     - ``perr_gate`` is the 2-high stack (``tests/test_periphery.py``). The
       sizing deck measures MATCH to PERR through it and the NAND4, 186.4 ps
       at ss in the size run of 2026-12-21. The ``parity_after_match`` row
       and the fault are not built yet.
   * - R4
     - The serial search path at ss needs at least 2.54 ns at code 0.
     - serious
     - Phases budgeted by stage count, trim loads on the replica ML, one
       clocked gate per search line, encoder in the high phase.
     - ``se_gen`` switches its trim loads onto the replica line, with no
       delay after the replica (sizing notes, section 7). The array and its
       ``search_cycle`` row are not built yet.
   * - R5
     - A margin read at SE overstates the decision margin by the ML slope
       times the latch lag.
     - serious
     - The margin is that of a copy of ``ml_sense`` driven by the probed ML
       plus an offset and by the probed SE.
     - ``jonmatchsizer size`` measures the margin this way on the word row
       (sizing notes, section 1), and so do the ``row`` bench and the
       ``trim`` bench, the latter with the SE that ``se_gen`` makes (sizing
       notes, section 7). The ``miss_margin`` row is not built yet.
   * - R6
     - About 85 full-array runs per kit at 90 s of model start-up each break
       the CI budget.
     - serious
     - ``set ngbehavior=hsa`` once both settings give equal figures, margin
       deck from ``.ic`` states, per-run budget.
     - Both settings were run on the final word deck (sizing notes,
       section 6). The figures agree and ``hsa`` saved no time there. The
       cost was the quoted sizes that Hdl21 writes, which made ngspice
       expand every size bin; the netlister now writes plain numbers and
       the runner sets ``ngbehavior=spe``. The stage times of ``make check``
       are printed by CI.
   * - R7
     - Halving the row 1 precharge width hides in the cycle reserve.
     - moderate
     - The fault draws the PMOS at minimum width and four times the length.
     - not built yet
   * - R8
     - On ff the next write data can reach BL while the previous WL is
       still high.
     - moderate
     - WL falls before the bitlines are released and the input latches
       reopen.
     - not built yet
   * - R9
     - The C_ML model counts one drain per cell and saturation-only
       precharge, about half the real load.
     - moderate
     - Both drains and the conducting stack's inner node are counted, and
       the precharge has a linear tail.
     - ``tests/test_hand_model.py``, at ss within 30 %. The comparison also
       showed that the inner node does not load the line above
       VDD - Vth (sizing notes, section 2).
   * - R10
     - Inverting ``par_gen`` inverts write and search parity alike, so the
       fault is masked.
     - moderate
     - The fault swaps the parity column's SL and SLB after the select.
     - not built yet
   * - R11
     - The read-out separation figure passes columns that mis-order a 4-miss
       and a 5-miss word.
     - moderate
     - The figure is the worst pair from every stage's measured step.
     - not built yet

2. Cases of the second review
=============================

A second reading of the plan gave the cases below. They are entered here in
the same form.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 30 25

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - VRST cleared only the valid bit, so a cleared word kept the parity of
       its old data with valid set. A later upset of the valid bit gave a
       clean hit with PERR low.
     - serious
     - VRST clears every cell of the word (``cam_bit``, ``cam_vbit`` and
       ``cam_pbit`` each carry the reset device), so a cleared word holds
       all zeros with the correct parity of 0.
     - ``tests/test_netlist.py`` writes and clears every cell in ngspice,
       ``tests/test_word_cases.py`` upsets the valid bit of a cleared word
       and sees PE rise at ss and ff, and the ``cell_reset_time`` row of the
       sign-off. The pattern case is not built yet.
   * - C2
     - Precharge time was measured after an all-miss search, although a
       parity-error search leaves the error line low and MATCH and PE high
       into the next high phase.
     - serious
     - MATCH and PE are forced low from CLK rising. Error-line precharge is
       measured after a parity-error search, and a clean match follows one
       in the pattern.
     - ``ml_sense`` gates OUT and MISS with CLK, and its ngspice test holds
       OUT's fall within 150 ps of CLK rising at tt. The schematic meets
       it and the extracted cell at the committed sizes takes 154.2 ps, a
       listed miss (cell notes, section 8.4). In the sizing's final deck
       at ss on the extracted row, MATCH falls 258.8 ps after CLK rises,
       211 ps before PCB reaches 50 %, and the line is back at 95 %
       756 ps after CLK rises following row B's parity error, which sets
       t_high (sizing notes, section 4). The pattern case is not built
       yet.
   * - C3
     - Stepping the margin offset with alterparam and reset could redraw the
       mismatch, so the margin would be that of the luckiest sample.
     - serious
     - Every offset step keeps the sample's mismatch draw.
     - The sizing deck steps its offset with ``alter`` on a DC source and
       no ``reset``. The sign-off margin bench is not built yet.
   * - C4
     - An error line with no keeper droops during a long low phase or by
       charge sharing with eight rows' inner nodes, and latches a false
       PERR.
     - serious
     - A keeper on each error line for leakage, and a precharge of every
       row's inner node against the eight shared inner nodes.
     - The charge sharing held: ``benches/err_share.sp`` at ss pulled the
       line to 0.54 of VDD with ``perr_gate`` as first drawn. Its inner node
       is now precharged with the line, and
       ``tests/test_word_cases.py`` keeps the line above 0.9 of VDD at ss
       and ff, also after a 1 us low phase with a keeper on the line. The
       keeper's cell (``ctrl``) and the pattern cases are not built yet.
   * - C5
     - SRCH selects the parity tree's input but had no set-up time of its
       own, so a late SRCH after a write drives the wrong search parity.
     - moderate
     - SRCH has the same set-up time before CLK falls as SD, in the
       interface and the datasheet.
     - not built yet

3. Findings of the review of the sized word row
================================================

After the word row was first sized, a review of the sized row broke it in
four places, each shown by ngspice runs on the committed sizes. Each row
below gives the case, the fix and the test or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 30 25

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R12
     - The miss margin at ss was 7.1 mV at mean minus 3 sigma over 20
       one-miss rows, against 60 mV, and the sense's trip point alone had a
       sigma of 26 to 32 mV, where the sizes assumed 15 mV from an area
       estimate.
     - serious
     - ``ml_sense`` senses the line with a low-threshold PMOS that charges a
       reset node and nothing fights, and the sizes store a sigma measured
       by a 20-sample run, which ``jonmatchsizer size`` refuses without.
     - The 20-sample tables at tt, ss and ff of the sizing notes,
       section 5 (``trim`` bench on the drawn and extracted cells,
       ``signoff sim ... --samples 20``, 2026-12-21). The least miss
       margin at mean minus 3 sigma is 60.6 mV, at ff and code 3, close to
       the 60 mV limit because the trim stops at the least code that meets
       the target. The size command's refusal is tested in
       ``tests/test_size_command.py``. The ``miss_margin`` row on the array
       is not built yet.
   * - R13
     - With SE 0.85 ns after CLK falls at ss, a row one bit off was 450 mV
       under the trip point, but the master latch still read a match, so its
       error stack pulled the error line down and PERR rose.
     - serious
     - The sense node X is the master's storage node, so the decision is the
       line at SE. The sizing holds the margin target with SE one trim step
       (10 %) early.
     - ``tests/test_word_cases.py``: with SE one step early at ss, a row one
       bit off with a failing parity latches no MATCH, the error line keeps
       its charge and PERR stays low. The size run of 2026-12-21 on the
       drawn and extracted row gives 289.6 mV with SE one step early at
       ss, over the 199.5 mV target (sizing notes, sections 4 and
       5). The pattern cases are not built yet.
   * - R14
     - The search lines fell 0.21 ns after CLK rose but rose 0.42 ns after
       CLK fell, through the same gate and driver, which hid 0.26 ns of the
       high phase.
     - serious
     - Both edges follow CLK by one delay, the final sizes are run at ss
       100 C and -40 C besides tt and ff, and h is chosen over all four.
     - ``tests/test_hand_model.py`` holds both edges to one delay, and
       ``tests/test_word_cases.py`` holds the cycle at the stored h to
       2.5 ns at ss 100 C and -40 C. The sizing notes, section 4, give
       2.417 ns at h = 0.33. The ``search_cycle`` row is not built yet.
   * - R15
     - The error line had no wire. With 7.2 fF added, MATCH to PERR was
       231 ps at ss, against 200 ps.
     - serious
     - The error lines carry the wire of the outer line of each half at
       the extracted density of the drawn cells, in the deck and the hand
       model, and the rows are split over four lines of four, merged by a
       NAND4.
     - ``tests/test_error_line.py`` holds the wire to the extraction of the
       cells, and ``tests/test_word_cases.py`` holds MATCH to PERR to
       180 ps at ss 100 C and -40 C on the extracted row (finding R20).
       The ``parity_after_match`` row is not built yet.

4. Findings from the first runs of the sense-enable generator
=============================================================

The first runs of ``se_gen`` in the trim bench, on 2026-12-21, broke it in
three places. Each row below gives the case, the fix and the run that
covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 30 25

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R16
     - With the replica's search line rising with the data lines, SE came
       0.91 to 0.93 ns after CLK fell at code 0 at ss, where the row's miss
       margin was already 268 to 314 mV, so no code was early and the trim
       could not reach below the target.
     - serious
     - The replica's search line is driven off the clock buffer by a gate
       of its own, 0.21 ns after CLK falls in the testbenches.
     - The ``trim`` bench on the extracted cells (sizing notes, section
       7.3): code 0 misses the corner's target at tt and codes 0 to 2 at
       ff, so the trim can place SE below the target there. At ss, with
       the per-corner target of finding R21, code 0 meets it and is
       stored, so the trim sits at its least code at that corner.
   * - R17
     - Load units behind minimum transmission gates followed the replica
       line by 0.3 V of its 0.84 V fall, so a unit moved SE by 40 ps
       against 113 ps from the hand calculation, and the step depended on
       the switches' resistance.
     - moderate
     - A PMOS switch twice as wide and a unit capacitor half as large.
     - ``tests/test_trim_command.py`` holds one unit's step at ss to the
       hand calculation within 30 % (sizing notes, section 7.3).
   * - R18
     - The replica line's own precharge, copied from the data row, did not
       restore the switched units by the next search at ss, so the second
       of two searches at code 7 ran 98 ps faster than the first.
     - moderate
     - Each unit's node is precharged with the line by a PMOS on PCB.
     - The ``trim`` bench takes the SE delay of the second search. The
       first (``se_first_ps``), which starts from the operating point, is
       40.2 ps later at code 0 and 48.3 ps later at code 7, at ss on the
       extracted cells (sizing notes, section 7.3).

5. Findings of the review of the row, the trim and the plan for the array
=========================================================================

A review of the plan for the searched array, with ngspice runs on the
project's netlists and extractions of 2026-12-21, broke the signed-off row
and the trim in five places. Each row below gives the case, the fix and the
test or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 30 25

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R19
     - In a match, one-bit miss and match at ss, SE fell 468 ps after CLK
       rose, X of both senses of the row that missed was still at 0.90 V
       when CLK fell for the third search, and MATCH_H read a miss. The
       reset of X waited for SE to fall, and the 0.42 um stack then fought
       the sense PMOS while ML was still precharging.
     - serious
     - A 16 um PMOS on CLKB beside the clocked gate's own pulls node C of
       ``se_drv`` up once CLK rises, so SE falls within 0.25 ns of CLK
       rising at ss. The
       refinement sizes ``ml_sense.reset_n``, and the word deck, the
       ``row`` bench and the ``trim`` bench each run a match straight
       after a one-bit miss.
     - ``tests/test_word_cases.py`` holds MATCH, MATCH_H and PE of the
       match after a miss at ss 100 C and -40 C, and
       ``tests/test_trim_command.py`` requires both senses to reset before
       CLK falls at every code. The ``trim`` bench prints the reserve
       (stretch row ``trim_reset_reserve``), least at ss with 104.3 ps
       without mismatch and 66.0 ps at mean minus 3 sigma over 20 samples
       (sizing notes, section 5). The sign-off holds MATCH and MATCH_H of
       the ``row`` bench's third search to 90 % of VDD at tt, ss and ff
       (``row_match_after_miss``, ``row_held_after_miss``), and the
       crossings were run once (sizing notes, section 4.2). MATCH_H takes
       479 ps after SE at ss, in time for the encoder but only just after
       CLK rises. The array's benches are not built yet.
   * - R20
     - MATCH to PERR was 213.7 ps at ss and 217.5 ps at ss -40 C with the
       extracted ``cam_word`` in the sizing's final deck, against 186.4 and
       189.4 ps with schematic rows, because PE reached ``perr_gate``
       19.8 ps after MATCH and drove the VSS-side device.
     - serious
     - PE drives the line-side device, the PL sense's output inverter is
       sized on its own, and the sizing's deck takes the drawn and
       extracted row. MATCH to PERR must be at most 180 ps, which keeps
       20 ps of the limit for the wiring of ``err_merge``.
     - ``tests/test_word_cases.py`` holds MATCH to PERR to 180 ps at ss
       100 C and -40 C on the extracted row, 170.6 and 170.4 ps in the
       size run (sizing notes, section 4). The ``parity_after_match`` row
       on the array is not built yet.
   * - R21
     - At ff code 4 gave 187.5 mV without mismatch, 3 mV over a target
       whose sigma came from a bench with an ideal SE. The extracted
       ``se_gen`` spread SE by 7.39 ps sigma there, about 47 mV of margin
       sigma, so mean minus 3 sigma was near 41 mV.
     - serious
     - The target is per corner, 60 mV plus three sigma of that corner's
       margin from a 20-sample run of the ``trim`` bench, whose samples
       draw ``se_gen`` and the row together. The sizes hold each corner's
       sigma with its code and run, and the size and trim commands refuse a
       corner without one.
     - The 20-sample tables of the sizing notes, section 5. The stored
       sigmas are 50.6, 46.5 and 56.2 mV at tt, ss and ff, the targets
       211.8, 199.5 and 228.6 mV, and mean minus 3 sigma at the stored
       codes 69.6, 109.5 and 60.6 mV.
       ``tests/test_targets.py`` refuses a missing, garbled or
       unknown-corner sigma. The ``miss_margin`` row on the array is not
       built yet.
   * - R22
     - The CI budget cannot hold 60 samples of the whole extracted array.
     - serious
     - The Monte Carlo deck of the array is a critical-path netlist of
       extracted cells.
     - The issue that assembles ``cam_array`` covers it. Nothing is built
       for it yet.
   * - R23
     - One code for every corner had to be at least 4, and code 4 at ss
       gave a low phase of 1.642 ns against the 1.60 ns of 2.5 ns at
       h = 0.36.
     - serious
     - One code per corner. ``jonmatchsizer trim --corner C`` stores the
       least code that meets the corner's target and refuses a code whose
       low phase, CLK falling to PERR with the latch's set-up, does not fit
       (1 - h) of 2.5 ns.
     - ``tests/test_trim_command.py`` refuses a code 0.1 ps past the
       low-phase limit and accepts one at it. The trim runs of the sizing
       notes, section 7.4, store codes 1, 0 and 3 at tt, ss and ff, whose
       low phases of 1105.3, 1508.8 and 901.5 ps fit the 1675 ps of
       h = 0.33. At ss only codes 0 to 2 fit. The ``search_cycle`` row on
       the array is not built yet.

6. Finding of the joined search periphery
=========================================

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 30 25

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R24
     - At ss, the drawn ``clk_buf`` driving the drawn rows, ``se_gen`` and
       ``sl_drv`` lets PCB_ROW fall after CK falls at h = 0.33; the match
       lines are not precharged and a 2.5 ns search fails.
     - serious
     - none
     - open items ``search_cycle``, ``pattern_errors``
