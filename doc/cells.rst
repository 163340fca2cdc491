..
   ---------------------------------------------------------------------------
   cells.rst
   Storage-and-compare cells, SKY130
   ---------------------------------------------------------------------------

=====================================
Storage-and-compare cells, SKY130
=====================================

1. Description
==============

``cam_bit`` holds one data bit of a word. A 6T latch is written through an
access pair on WL from the write bitlines BL and BLB. Two 2-high NMOS stacks
compare the stored bit with the search lines SL and SLB and pull the match
line ML low on a miss. In each stack the device gated by the stored bit is at
the line side and the device gated by the search line is at VSS, so the inner
node sits at the line voltage before a search and a matching row loses no
charge to it. A reset NMOS on the true node clears the bit while VRST is high.

``cam_vbit`` is the valid column's cell and has the same devices. ``cam_pbit``
is the parity column's cell, with its stacks on the parity line PL. VRST
clears all ten cells of a word, so a cleared word holds zeros with a correct
parity of 0 (case C1 of the design review record).

The ports are listed below.

.. list-table::
   :header-rows: 1
   :widths: 12 12 12 64

   * - Port
     - Layer
     - Runs
     - Function
   * - WL
     - metal1
     - along the row
     - write word line
   * - ML (PL)
     - metal1
     - along the row
     - match line (parity line in ``cam_pbit``)
   * - VRST
     - metal1
     - along the row
     - clears the stored bit
   * - VDD, VSS
     - metal1
     - along the row
     - rails, shared by mirrored rows
   * - BL, BLB
     - metal2
     - along the column
     - write bitlines
   * - SL, SLB
     - metal2
     - along the column
     - search lines, low while CLK is high

2. Sizes
========

The devices are drawn at the widths of ``sizes/sky130.json``, which
``jonmatchsizer size`` writes (see the sizing notes). The compare stacks and
the reset device share one diffusion row and are drawn at one width, and so
are the access and pull-down devices. Every device has the minimum length of
0.15 um, because the layout draws one poly pitch.

.. list-table::
   :header-rows: 1
   :widths: 20 20 15 15 30

   * - Device
     - Instances
     - W (um)
     - L (um)
     - Sizes key
   * - pull-up
     - pu0, pu1
     - 0.42
     - 0.15
     - ``pull_up``
   * - pull-down
     - pd0, pd1
     - 0.42
     - 0.15
     - ``pull_down``
   * - access
     - ax0, ax1
     - 0.42
     - 0.15
     - ``access``
   * - compare, bit
     - ct0, ct1
     - 0.49
     - 0.15
     - ``compare_bit``
   * - compare, search
     - cs0, cs1
     - 0.49
     - 0.15
     - ``compare_search``
   * - reset
     - rst
     - 0.49
     - 0.15
     - ``reset``

3. Layout
=========

The layout is drawn by ``layout/sky130/cam_cell.tcl``, which every cell script
calls. Three rows of diffusion are stacked: the compare stacks and the reset
device at the bottom, the NMOS of the latch in the middle and its PMOS in an
n-well at the top. The two cross-coupled gate lines run straight through all
three rows, so the stored-bit gates of the compare stacks need no contact.
Each cell ties its own substrate under VSS and its own well under VDD.

The pitch is 2.73 um by 5.47 um at the present widths, and every drawn shape, wells and implants
included, stays inside it. Rows are mirrored about their rails and columns
abut without mirroring. ``tests/test_tiling.py`` runs Magic's full DRC on a
2 by 2 tile of each cell and finds no error, also with the compare row at
both bounds of the sizing (0.42 and 0.64 um). It finds errors when the column
pitch is cut by 0.01 um, and the layout script refuses unequal widths in one
row.

4. Sign-off
===========

``make signoff`` (``signoff run signoff/cam16x10_sky130.toml``) passes DRC in
the kit's KLayout deck and Magic's full rules, LVS and extraction on all three
cells. The area row ``bit_cell_area`` reads 14.933 um2 against the limit of
25 um2, with the compare row at 0.49 um. This misses the plan's budget of
12 um2 by 24 %. With the compare row at 0.62 um the cell was 15.288 um2,
and with the starting widths of 0.42 um 14.742 um2.

5. Characterisation
===================

The figures below were produced on 2026-12-20, at the widths of section 2,
by the commands named in the last column. ``cell`` runs on the extracted
netlists. ``hold`` is given from the schematic, as asked, and from the
extracted netlist, which gives 724.6, 667.3 and 746.1 mV at tt, ss and ff.

.. list-table::
   :header-rows: 1
   :widths: 30 10 10 10 40

   * - Figure
     - tt
     - ss
     - ff
     - Command
   * - Write time, WL at 50 % to Q crossing QB (ps)
     - 37.2
     - 62.3
     - 25.8
     - ``signoff sim signoff/cam16x10_sky130.toml cell --corner C``
   * - Write margin, WL voltage at which a slow write flips the cell (V)
     - 1.141
     - 1.124
     - 1.136
     - same run
   * - Headroom of that voltage below VDD (V)
     - 0.659
     - 0.476
     - 0.814
     - same run, less VDD
   * - One-miss stack current, line at VDD (uA)
     - 127.1
     - 65.7
     - 211.9
     - same run
   * - Reset time of ``cam_vbit``, VRST at 50 % to Q crossing QB (ps)
     - 66.5
     - 111.5
     - 44.8
     - same run
   * - Hold noise margin, butterfly (mV)
     - 722.4
     - 666.3
     - 742.7
     - ``signoff sim signoff/cam16x10_sky130.toml hold --corner C --schematic``

The stack current is the same on the parity cell's other stack (QB and SL),
because the two stacks are drawn alike. At ss the hand estimate of the
sizing notes (single-device current times width times the stack ratio)
gives 76.9 uA against the 65.7 uA simulated. The same figures are printed as
stretch rows by every ``signoff run``.

The hold margin is the side of the largest square in the smaller lobe of the
butterfly. The two half cells are swept with their input node forced, WL low
and the bitlines high. ``jonmatchsizer.measure.butterfly`` finds the square in
45-degree rotated axes, and its tests compare it with worked results for ramp
transfer curves.

6. Tap study
============

The jonmatchsizer architecture, section 9, asks for both ways of tying the wells. The cells above
carry their own ties. A row variant, ``cam_bit_row``, leaves the ties to a
strap cell, ``cam_tap``, and was drawn with the same script by
``make study-taps``. The study was run at the starting widths of 0.42 um.

.. list-table::
   :header-rows: 1
   :widths: 30 20 20 30

   * - Variant
     - Pitch (um)
     - Area (um2)
     - Result
   * - own ties (signed off)
     - 2.73 x 5.40
     - 14.74
     - DRC, LVS and extraction pass, at the starting widths
   * - row cell
     - 2.73 x 4.66
     - 12.72
     - LVS matches 11 devices and 9 ports, Magic's full rules are clean on a
       2 by 2 tile but for the expected tap faults
   * - strap cell
     - 0.84 x 4.66
     - 3.91
     - drawn, no devices

The row variant was not signed off. signoff wants a LEF abstract of a row cell
before it runs DRC or compares port order, and none was written. With one
strap column per ten bit columns, which keeps every device within 15 um of a
tap, the row variant costs about 13.1 um2 per bit, so it misses the 12 um2
budget too. The cells keep their own ties, which meet the limit with 41 % to
spare and need no strap column.
