# jonmatchsizer

jonmatchsizer sizes, draws and characterises `cam16x10`, a 16-word by 10-bit content-addressable memory macro with a parity check that runs during search. The circuit is built on SkyWater SKY130 (`sky130`) and IHP SG13G2 (`ihp-sg13g2`). The tool is a Python 3.11 package with one command, `jonmatchsizer`.

A word holds eight data bits, a valid bit and a parity bit. Data and valid cells are NOR compare cells on a precharged match line (ML), and the parity cell compares its stored bit with the search parity on a parity line (PL) of its own. Each row gates its parity error with its match onto shared precharged error lines, which make the macro output PERR. Every cell is drawn by the project under the logic design rules, in Magic on SKY130 and in KLayout on SG13G2.

So far the three storage-and-compare cells of the word (`cam_bit`, `cam_vbit`, `cam_pbit`) and the row periphery (`ml_pre`, `ml_sense`, `perr_gate`) are built on SKY130, from netlist and layout to sign-off, and `jonmatchsizer size` sizes them. The word row `cam_word` is drawn from these cells and signed off, and the `row` bench measures its extracted netlist. The sense-enable generator `se_gen`, a replica row with a 3-bit load trim, is drawn and signed off with its driver `se_drv`, the `trim` bench measures it with a word row at every code, and `jonmatchsizer trim` finds the code at a corner. The search periphery, the clock buffer `clk_buf`, the column's search-line driver `sl_drv` with the replica line's gate `slr_drv`, the error-line merge `err_merge` with the PERR latch and the parity generator `par_gen`, is drawn and signed off, each cell with a bench on its extraction. The rest of the macro and SG13G2 are open items in `signoff/pending`.

## 1. Fresh machine

Two commands are needed on a fresh machine, from the repository root. The first runs the main job on the SKY130 default: it sizes the word with `jonmatchsizer size`, builds the cells from the new sizes and prints their sign-off table. The second sets up, builds and runs the tests and the sign-off, as CI does, on the committed sizes.

```
make setup size build signoff
make check
```

`make check` is what `.ci/run` calls. It prints the open items of `signoff/pending` and the time of each stage at the end. On the 8-core machine the whole check took 8.1 minutes on 2026-12-22 from a clean clone with an empty HOME, with the cores otherwise free (set-up 34 s, build 9 s, tests 194 s, sign-off 248 s); on 2026-12-21 an earlier run of the check took 18.7 minutes (set-up 59 s, build 19 s, tests 411 s, sign-off 634 s), so its time on this machine differed by more than a factor of two between the two days. The tests start the runs that they share (the sizing deck on the drawn row at both ss temperatures, the trim command with a run of every code, the trim deck on the schematic, the periphery benches at ss and the word row's review cases) with the first test, in the background, and take the tests that wait for them last. The sign-off's spec stage runs among others the `row` bench's 20 Monte Carlo samples at tt, the `trim` bench at each corner and the five periphery benches. The tests took 3.2 and 6.9 minutes in these two runs, so on a machine three times slower they would go past the 7 minutes allowed for them. The jonmatchsizer architecture, section 6.5, expects a sign-off to take about four times as long on a 2-core machine, which would put the whole check between about 32 and 75 minutes there, the upper end past the 40 minutes allowed on the 8-core machine.

## 2. Tools

The project needs these tools on the path: Python 3.11, GNU make, Magic, netgen, ngspice, KLayout and the machine's `signoff` command, with the kits under `$PDK_ROOT`. `.ci/run` installs the Debian packages of any of make, Magic, netgen, ngspice and KLayout that are missing, and stops with a message when Python 3.11, `signoff` or the kits are missing.

`signoff` is the project's sign-off. It runs the kit's DRC and LVS, extracts the layouts, runs the benches of `benches/` on the extracted netlists over the corners and holds each figure to the specification. Its last line is the verdict, and only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item stands in `signoff/pending` with its reason.

The packages named in the plan are used as named. Hdl21 with `sky130-hdl21` writes every netlist, so the jinja2 fallback has not been needed.

The make targets are listed below.

| Target | Result |
|---|---|
| `make setup` | `.venv` with the package and pytest |
| `make size KIT=sky130` | `jonmatchsizer size` for the 16 by 8 word with valid and parity cells |
| `make netlist KIT=sky130` | cell netlists in `build/<kit>/netlist` |
| `make gds KIT=sky130` | cell layouts in `build/<kit>/gds`, from the Magic scripts of `layout/sky130` (storage cells, row periphery, word row and sense-enable generator) |
| `make build KIT=sky130` | netlists and layouts |
| `make test` | the pytest suite |
| `make signoff KIT=sky130` | `signoff run signoff/cam16x10_<kit>.toml` |
| `make check` | set-up, build, tests and sign-off on SKY130, with stage times |

`make size` runs the sizing command, which can also be called from the venv after `make setup`:

```
.venv/bin/jonmatchsizer size --kit sky130 --words 16 --bits 8 --valid --parity --generations 5
```

It prints its progress and a table of the hand model against ngspice, and rewrites `sizes/sky130.json`, which is committed. Words from 2 to 64 and bits from 1 to 16 are accepted. A value outside, an unknown kit, a missing model library or a missing ngspice ends it with a one-line error and exit status 2, and leaves the sizes file as it was. The committed sizes come from a run with five generations after the first, 80 evaluations, which took 967 s on the 8-core machine on 2026-12-21, against an aim of 60 s. Each evaluation draws and extracts the word row at its sizes before ngspice runs it, and the sizing notes (Sizing of the word row) say where the time goes. The same notes give the method and the figures. After the refinement the command sizes the search periphery by logical effort from the chosen widths and the device data, with no further ngspice runs: the search-line driver and the replica line's gate, then the clock buffer, whose hold stages are sized so that PCB falls 60 ps after the search lines at ss by the hand model, the PERR latch of `err_merge` and the parity generator (`jonmatchsizer/sizing/sl_drv.py`, `clk_buf.py`, `err_merge.py`, `par_gen.py`). The sizes feed the cell layouts, so `make build` follows the command.

## 3. Kits

Each kit module in `jonmatchsizer/kits/` holds the core devices, the size bounds and the corners. A kit name other than those below (tests use `nokit`) gets a one-line error and exit status 2.

The kits are listed below.

| Kit | PDK folder | NMOS | PMOS | VDD |
|---|---|---|---|---|
| `sky130` | `sky130A` | `sky130_fd_pr__nfet_01v8` | `sky130_fd_pr__pfet_01v8` | 1.8 V |
| `ihp-sg13g2` | `ihp-sg13g2` | `sg13_lv_nmos` | `sg13_lv_pmos` | 1.2 V |

The SG13G2 kit is data only so far, and its netlist command exits with status 2.

## 4. Sizes

Device sizes are read from `sizes/<kit>.json`, in um. Every section other than `note` and `kit` whose entries carry `w` or `l` is a device section, and each of its devices must have a numeric `w` and `l` inside the kit bounds (limits included). The `cam_bit` section is required. Any fault names the file and the key on one line, for example `sizes/sky130.json: cam_bit.access.w = 0.41 is below 0.42 um`.

The file also holds the clock (`clock.se_delay_ns`, the SE delay after CLK falls, and `clock.high_share`, the high share h of the cycle), the trim code of each corner and the margin sigma of each corner.

The trim codes are in `trim`, one entry per corner (`"ss": 0`), and `jonmatchsizer trim` writes them. The sigmas are in `margin.corners`, one entry per corner with the sigma of the decision margin (`sigma_mv`), the code at which it was measured (`code`) and the run that measured it (`run`). That run must be `signoff sim` of the `trim` bench at the same corner, with at least 20 samples, so that each sample draws `se_gen` and the row together. The margin target at a corner is 60 mV plus three times its sigma. `jonmatchsizer size`, `jonmatchsizer trim` and `jonmatchsizer netlist` refuse a sizes file with a corner that has no sigma, no run or no code, a garbled entry, or an entry for a corner that the kit does not have, with a one-line error and exit status 2. An area estimate gave a third of the sigma that was later measured (finding R12), and a row bench with an ideal SE left out the replica's own spread (finding R21). The committed file holds codes 1, 0 and 3 at tt, ss and ff, with sigmas of 50.6, 46.5 and 56.2 mV measured at those codes on 2026-12-21, so the targets are 211.8, 199.5 and 228.6 mV (Sizing of the word row, sections 5 and 7.4).

`jonmatchsizer netlist` writes both tables into `row_params.spice` as expressions of `corner_id`, the parameter that the locked corners carry (0 for tt, 1 for ss, 2 for ff), so that a bench picks its own corner's code and target (`row_code`, `row_target`). A corner of another number gets -1, which the trim bench refuses. A crossing such as ss at -40 C keeps the code of its process corner.

The device bounds are given below.

| Kit | W min | W max | L min | L max |
|---|---|---|---|---|
| `sky130` | 0.42 um | 20 um | 0.15 um | 4 um |
| `ihp-sg13g2` | 0.15 um | 20 um | 0.13 um | 4 um |

## 5. Cell netlists

`jonmatchsizer netlist --kit sky130` writes one file per cell, holding that cell's `.subckt` alone, from Hdl21 generators. The layouts of the storage cells are compared against these files by LVS.

The cells and their port orders are listed below.

| Cell | Ports |
|---|---|
| `cam_bit` | `WL BL BLB SL SLB ML VRST VDD VSS` |
| `cam_vbit` | `WL BL BLB SL SLB ML VRST VDD VSS` |
| `cam_pbit` | `WL BL BLB SL SLB PL VRST VDD VSS` |
| `ml_pre` | `PCB ML PL VDD` |
| `perr_gate` | `ERR MATCH PE PCB VDD VSS` |
| `ml_sense` | `LINE SE CLK OUT OUT_H MISS VDD VSS` |
| `cam_word` | given in section 5.4 |
| `se_drv` | `LINE CLK PCB TRIM0 TRIM1 TRIM2 SE VDD VSS` |
| `se_gen` | `SLR CLK PCB TRIM0 TRIM1 TRIM2 SE VDD VSS` |
| `clk_buf` | `CK CLK_ROW PCB_ROW PCB_ERR CLK_SL CLK_REG VDD VSS` |
| `err_merge` | `ERR0 ERR1 ERR2 ERR3 PCB CLK PERR VDD VSS` |
| `sl_drv` | `SD CLK SL SLB VDD VSS` |
| `slr_drv` | `CLK SLR VDD VSS` |
| `par_gen` | `SD0 ... SD7 WD0 ... WD7 SRCH P VDD VSS` |

Each periphery cell takes its sizes from the section of the sizes file that carries its name. The netlist command stops with a one-line error when one of these sections or one of its devices is missing (`sizes/sky130.json: ml_sense.drive_n is missing`).

### 5.1 Storage cells

Every storage cell contains the same eleven devices, with PL in place of ML in `cam_pbit`. Sizes come from the `cam_bit` section of the sizes file.

The devices are listed below (drain, gate, source, bulk).

| Device | Type | D | G | S | B | Size |
|---|---|---|---|---|---|---|
| `pu0` | PMOS | Q | QB | VDD | VDD | `pull_up` |
| `pu1` | PMOS | QB | Q | VDD | VDD | `pull_up` |
| `pd0` | NMOS | Q | QB | VSS | VSS | `pull_down` |
| `pd1` | NMOS | QB | Q | VSS | VSS | `pull_down` |
| `ax0` | NMOS | BL | WL | Q | VSS | `access` |
| `ax1` | NMOS | BLB | WL | QB | VSS | `access` |
| `ct0` | NMOS | ML | Q | N1 | VSS | `compare_bit` |
| `cs0` | NMOS | N1 | SLB | VSS | VSS | `compare_search` |
| `ct1` | NMOS | ML | QB | N2 | VSS | `compare_bit` |
| `cs1` | NMOS | N2 | SL | VSS | VSS | `compare_search` |
| `rst` | NMOS | Q | VRST | VSS | VSS | `reset` |

The reset device is placed in all three cells, so VRST clears the data and parity bits with the valid bit and a cleared word keeps a correct parity of 0.

### 5.2 Precharge and parity error gate

`ml_pre` precharges ML and PL while the active-low precharge clock PCB is low. `perr_gate` is the row's share of the dynamic NAND on the error line, with PE at the line side and MATCH at VSS. Its inner node is precharged with the line, because a row whose parity failed in an earlier search leaves the node low, and several such rows matching at once with a good parity would pull the error line down by charge sharing (case C4 of the design review record).

The 16 rows share four error lines of four rows each, merged in `ctrl` by a NAND4 into PERR. Two lines of eight rows could not bring PERR within 200 ps of MATCH at ss once the lines carried their wire (finding R15). The lines run down the sense column to `ctrl` between rows 7 and 8, so the outer line of each half is ten row pitches long (56.8 um) with its route.

The devices are listed below (drain, gate, source, bulk).

| Cell | Device | Type | D | G | S | B | Size |
|---|---|---|---|---|---|---|---|
| `ml_pre` | `pre_ml` | PMOS | ML | PCB | VDD | VDD | `ml` |
| `ml_pre` | `pre_pl` | PMOS | PL | PCB | VDD | VDD | `pl` |
| `perr_gate` | `ep` | NMOS | ERR | PE | NE | VSS | `parity` |
| `perr_gate` | `em` | NMOS | NE | MATCH | VSS | VSS | `match` |
| `perr_gate` | `epre` | PMOS | NE | PCB | VDD | VDD | `inner` |

`ep` and `em` are drawn in two fingers each, and the two `ep` fingers share one ERR drain. The netlist keeps one device of each name, and LVS merges the fingers. The layout and the widths it holds are given in the cell notes (Storage-and-compare cells, SKY130, section 7.2).

### 5.3 Row sense

One `ml_sense` instance senses one line. In a row, the ML instance gives MATCH and MATCH_H, and the PL instance gives PE from its MISS output, because a failing parity is a discharged PL.

The sense node X is the master latch's storage node. While CLK is high and SE is low, a two-high NMOS stack resets X to VSS. While CLK is low and SE is low, the low-threshold PMOS `sp`, in series with the pass device `sep`, charges X once the precharged line has fallen below about VDD - |Vth|. Nothing pulls X down during that time, so a matching line leaves it low and a falling line raises it without a fight. When SE rises, `sep` turns off and the clocked keeper closes the loop through the inverter that drives Y, so the decision is the line's state at SE and not the output of a later stage. A slave latch, transparent while SE is high, copies Y to Z and holds it while SE is low, so OUT_H holds the row's match from one rising edge of SE to the next. OUT is the AND of SE, Y and the inverse of CLK. It is low until SE rises, rises after SE only for a matching line, and returns to zero as soon as CLK rises. MISS is the same AND with YB in place of Y, so it rises after SE only for a discharged line. SEB and CLKB are made inside the cell.

The sense replaces a skewed inverter followed by a clocked-inverter latch. At ss both devices of that inverter were barely on near its trip point, so its output and the latch lagged the line by about 250 ps, the latch read the line's state from well before SE, and the margin under mismatch fell to 7 mV at mean minus 3 sigma (findings R12 and R13 of the design review record).

With 5 fF on each output at tt, OUT must fall within 150 ps of CLK rising while SE is still high. `tests/test_periphery.py` checks this in ngspice along with the rest of the behaviour above.

The 44 devices are listed below (drain, gate, source, bulk). Every size key belongs to the `ml_sense` section. `sp` and `sep` are `sky130_fd_pr__pfet_01v8_lvt`, whose least length is 0.35 um, and the netlist command refuses a shorter one.

| Device | Type | D | G | S | B | Size |
|---|---|---|---|---|---|---|
| `sp` | PMOS, low threshold | SPX | LINE | VDD | VDD | `sense_p` |
| `sep` | PMOS, low threshold | X | SE | SPX | VDD | `pass_p` |
| `xr1` | NMOS | X | CLK | XR | VSS | `reset_n` |
| `xr0` | NMOS | XR | SEB | VSS | VSS | `reset_n` |
| `sebp` | PMOS | SEB | SE | VDD | VDD | `logic_p` |
| `sebn` | NMOS | SEB | SE | VSS | VSS | `logic_n` |
| `clkbp` | PMOS | CLKB | CLK | VDD | VDD | `clock_p` |
| `clkbn` | NMOS | CLKB | CLK | VSS | VSS | `clock_n` |
| `yp` | PMOS | Y | X | VDD | VDD | `logic_p` |
| `yn` | NMOS | Y | X | VSS | VSS | `logic_n` |
| `mkp0` | PMOS | MKP | Y | VDD | VDD | `logic_p` |
| `mkp1` | PMOS | X | SEB | MKP | VDD | `logic_p` |
| `mkn1` | NMOS | X | SE | MKN | VSS | `logic_n` |
| `mkn0` | NMOS | MKN | Y | VSS | VSS | `logic_n` |
| `ybp` | PMOS | YB | Y | VDD | VDD | `logic_p` |
| `ybn` | NMOS | YB | Y | VSS | VSS | `logic_n` |
| `sfp0` | PMOS | SFP | YB | VDD | VDD | `logic_p` |
| `sfp1` | PMOS | Z | SEB | SFP | VDD | `logic_p` |
| `sfn1` | NMOS | Z | SE | SFN | VSS | `logic_n` |
| `sfn0` | NMOS | SFN | YB | VSS | VSS | `logic_n` |
| `zbp` | PMOS | ZB | Z | VDD | VDD | `logic_p` |
| `zbn` | NMOS | ZB | Z | VSS | VSS | `logic_n` |
| `skp0` | PMOS | SKP | ZB | VDD | VDD | `logic_p` |
| `skp1` | PMOS | Z | SE | SKP | VDD | `logic_p` |
| `skn1` | NMOS | Z | SEB | SKN | VSS | `logic_n` |
| `skn0` | NMOS | SKN | ZB | VSS | VSS | `logic_n` |
| `ohp` | PMOS | OUT_H | ZB | VDD | VDD | `drive_p` |
| `ohn` | NMOS | OUT_H | ZB | VSS | VSS | `drive_n` |
| `nap0` | PMOS | OUTB | SE | VDD | VDD | `logic_p` |
| `nap1` | PMOS | OUTB | CLKB | VDD | VDD | `clock_p` |
| `nap2` | PMOS | OUTB | Y | VDD | VDD | `logic_p` |
| `nan0` | NMOS | OUTB | SE | NA1 | VSS | `nand_n` |
| `nan1` | NMOS | NA1 | CLKB | NA2 | VSS | `nand_n` |
| `nan2` | NMOS | NA2 | Y | VSS | VSS | `nand_n` |
| `outp` | PMOS | OUT | OUTB | VDD | VDD | `out_p` |
| `outn` | NMOS | OUT | OUTB | VSS | VSS | `out_n` |
| `nmp0` | PMOS | MISSB | SE | VDD | VDD | `logic_p` |
| `nmp1` | PMOS | MISSB | CLKB | VDD | VDD | `clock_p` |
| `nmp2` | PMOS | MISSB | YB | VDD | VDD | `logic_p` |
| `nmn0` | NMOS | MISSB | SE | NM1 | VSS | `nand_n` |
| `nmn1` | NMOS | NM1 | CLKB | NM2 | VSS | `nand_n` |
| `nmn2` | NMOS | NM2 | YB | VSS | VSS | `nand_n` |
| `missp` | PMOS | MISS | MISSB | VDD | VDD | `miss_p` |
| `missn` | NMOS | MISS | MISSB | VSS | VSS | `miss_n` |

SE arrives last at the NAND3s, so `nan0` and `nmn0` are placed at the output end of their stacks. The three NMOS in series have a width of their own, `nand_n`. The CLKB inverter and the NAND3 PMOS that CLKB drives have theirs too (`clock_p`, `clock_n`), because they set how soon MATCH and PE return to zero after CLK rises, before the error line's precharge starts (case C2).

### 5.4 Word row

`cam_word` is one row of the array, drawn by placing the drawn cells (Storage-and-compare cells, SKY130, section 9). Its file holds the row alone and instantiates the cells by name, so a testbench includes the cell files with it. ML and PL keep their names inside the row, so a testbench can probe them (`v(xrow.ml)` for an instance `xrow`).

The ports are listed below in netlist order, with `<i>` running from 0 to 7.

| Group | Ports |
|---|---|
| Control and outputs | `WL VRST PCB SE CLK ERR MATCH MATCH_H PE` |
| Data columns | `BL<i> BLB<i> SL<i> SLB<i>` for each bit (`BL0 BLB0 SL0 SLB0` first) |
| Valid column | `BLV BLBV SLV SLBV` |
| Parity column | `BLP BLBP SLP SLBP` |
| Supplies | `VDD VSS` |

The instances are listed below.

| Instance | Cell | Line or output |
|---|---|---|
| `xb0` to `xb7` | `cam_bit` | ML, bit 0 at the far end from the sense |
| `xv` | `cam_vbit` | ML |
| `xp` | `cam_pbit` | PL |
| `xpre` | `ml_pre` | ML and PL |
| `xsm` | `ml_sense` | ML to MATCH and MATCH_H |
| `xsp` | `ml_sense` | PL to PE |
| `xerr` | `perr_gate` | ERR, from MATCH and PE |

The OUT_H of `xsp` is not used, and the netlister leaves it on a net of its own (`sp_OUT_H`).

### 5.5 Netlist format

The SKY130 devices are subcircuits of the PDK, so the netlister writes every instance with an `x` prefix (`xpu0`). The cell instances of `cam_word` get the same prefix. Each device instance also carries the Hdl21 defaults `nf`, `ad`, `as`, `pd`, `ps`, `nrd`, `nrs`, `sa`, `sb`, `sd`, `mult` and `m`. Hdl21 writes them quoted, some as expressions of `w` and `nf`, and the netlister evaluates them into plain numbers. With a quoted size ngspice cannot pick the device's size bin while it reads the deck, so every instance expanded all 48 bins of `nfet_01v8`. With plain numbers and `set ngbehavior=spe` in the runner's start-up file, a six-row deck starts in 7 s instead of 22 s. The netgen setup of `sky130A` drops every parameter except `w`, `l` and `m` before comparing.

A device exactly on a bin edge (W = 1 um) can take the other bin under the two settings: the ff PMOS of the device data moved from 205 to 217 uA per um, while at W = 1.01 um both give 219 uA per um. The `spe` value agrees with its neighbours and with the `hsa` setting that `signoff` uses.

### 5.6 Row bench

`benches/row.sp` runs one `cam_word` over three search cycles at the 2.5 ns cycle limit and the stored h, with an ideal SE at the sized delay that falls 0.25 ns after CLK rises. The first cycle matches the stored word, whose parity is inverted, the second misses by the far-end bit with a parity that holds, and the third matches again, straight after the miss (finding R19). Two decision copies of `ml_sense` read the row's ML plus an offset, with the row's SE and CLK: the miss copy decides in the second cycle and the match copy in the third. Each copy's decision is read at its master node Y 0.35 ns after SE. Each offset is bisected inside one run to the largest value at which its copy still decides as its row should, so a sample keeps its mismatch draw. The error line carries the other rows' drains and wire and the line's share of `err_merge` (`err_load`, below). The figures are given below.

| Figure | Measured |
|---|---|
| `row.miss_mv` | miss-side margin, far-end bit |
| `row.match_mv` | match-side margin, in the match straight after the miss |
| `row.miss_ps` | search line at 50 % to ML at the sense trip point, far-end bit |
| `row.latch_ps` | SE at 50 % to MATCH at 50 % |
| `row.parity_ps` | MATCH at 50 % to ERR at 50 % falling, row with a parity error |
| `row.perr_ps` | MATCH at 50 % to PERR at 50 %, through the NAND4 of `err_load` |
| `row.energy_fj` | VDD and search-line energy of the miss cycle |
| `row.match3_v`, `row.held3_v` | MATCH at its peak in the third cycle, and MATCH_H of that cycle at the latest start of the encoder, 0.42 ns (`row_encoder`) before the next high phase ends |
| `row.match3_pct`, `row.held3_pct` | the same in % of VDD, which the sign-off holds to at least 90 % (`row_match_after_miss`, `row_held_after_miss`) |
| `row.held_ps` | SE at 50 % to MATCH_H at 50 % rising in the third cycle |

The trip point is the line level at which the sense PMOS pulls the sense node X to half supply against a fixed stack of two 0.42 um NMOS (`trip_ref`), with the sense's own reset off. The sense's reset stack is wider than that, so the sense could no longer reach half supply against it.

Two netlists that `jonmatchsizer netlist` writes are testbench loads and not drawn cells: `err_load`, the precharge, keeper (with its feedback inverter) and one NAND4 input of one error line, sized from the `perr_merge` section, which stands in for `err_merge` until that cell is drawn, and `trip_ref`. The sign-off configuration includes both.

The timing and the loads of the other rows come from `row_params.spice`, which `jonmatchsizer netlist` writes beside the netlists from the sizes file and the word testbench, and which the sign-off configuration includes. The bench runs on the extracted `cam_word`, whose ML carries its drawn wire. With `--schematic` it runs on the netlist, which has no wire on ML. The 20-sample margin tables of the sizing notes, section 5, come from `signoff sim signoff/cam16x10_sky130.toml row --samples 20 --corner C` at each corner. A whole `signoff run` prints the same stretch rows, with the margins' 20 samples at tt only. With the samples at ss and ff as well, the whole check took 17.6 minutes on the 8-core machine, past the 15 minutes that the row's samples may take in CI, so the ss and ff samples are run outside CI with `signoff sim`.

### 5.7 Sense-enable generator

`se_gen` makes SE for the 32 row latches of the array. It is a replica of a word row's storage cells and precharge that misses by its far-end bit in every search, and `se_drv`, which holds seven switched load units on the replica line, a copy of the row sense's front and a four-stage SE driver. TRIM switches 0 to 7 units onto the replica line, so SE comes later with a higher code. SE must fall within 0.25 ns of CLK rising at ss, because the row senses reset X only after SE falls. C, the NAND2 output at the SE driver's input, therefore has a second PMOS on CLKB beside the NAND's own (`cpf`, size `se_drv.fall_p`, 16 um), which pulls C up soon after CLK rises without loading the NAND's other input B. The design and layout are given in the cell notes (Storage-and-compare cells, SKY130, section 10) and the trim study in the sizing notes (Sizing of the word row, section 7).

The ports are listed below in netlist order.

| Cell | Ports |
|---|---|
| `se_gen` | `SLR CLK PCB TRIM0 TRIM1 TRIM2 SE VDD VSS` |
| `se_drv` | `LINE CLK PCB TRIM0 TRIM1 TRIM2 SE VDD VSS` |

SLR is the replica's search line. It must rise in every search while CLK is low, as a data search line does. The testbenches drive it 0.21 ns after CLK falls at every corner, the delay of the two-stage clock buffer at ss, because its own gate loads one compare device; the data search lines are driven 0.42 ns after CLK falls.

### 5.8 Trim bench

`benches/trim.sp` runs `se_gen`, one `cam_word` and the SE load of the other fifteen rows (a 30-fold `ml_sense`) over three search cycles at the 2.5 ns cycle limit and the stored h: a match whose parity fails, a one-bit miss whose parity holds, and the match again, straight after the miss. The error line carries `err_load` and the PERR latch's input. Each code from 0 to 7 is decided by one run with both decision copies at the corner's margin target (`row_target`): the miss copy must still latch a miss in the second search and the match copy a match in the third. That run also gives the code's SE delays, the low phase and how soon both senses of the row reset. Only at the code stored for the corner (`row_code`) are the two offsets then bisected, in nine steps from the side of the target that the code's run gave. The figures per code are given below.

| Figure | Measured |
|---|---|
| `se_ps_<code>` | SE at 50 % after CLK falls, miss search |
| `se_first_ps_<code>` | the same in the first search, which starts from the operating point |
| `se_off_ps_<code>` | SE falling at 50 % after CLK rises |
| `low_ps_<code>` | CLK falling to PERR at 50 % in the third search, with the PERR latch's set-up of 50 ps |
| `reserve_pl_ps_<code>`, `reserve_ml_ps_<code>` | X of the PL sense (after the first search) and of the ML sense (after the second) under 10 % of VDD, to CLK falling |
| `pass_<code>` | 1 when both copies decided right at the target offset |

An edge that does not come before the run ends is taken at its end, so a code whose PERR does not rise in the low phase does not fit it, and a sense node that stays high gives a negative reserve. `benches/trim.py` prints the figures below, and fails on a missing or unreadable value.

| Figure | Measured |
|---|---|
| `trim.codes` | code 0, and every code whose SE delay is above that of the code below it |
| `trim.step_pct` | largest step between neighbouring codes, in % of the SE delay at code 4 |
| `trim.code` | least code whose copies met the target, 8 when none did |
| `trim.reserve_ps` | least reset reserve over both senses and every code |
| `trim.se_ps`, `trim.se_off_ps`, `trim.low_ps` | at the stored code |
| `trim.low_slack_ps` | (1 - h) of the 2.5 ns cycle less `trim.low_ps` |
| `trim.miss_mv`, `trim.match_mv`, `trim.margin_mv` | margins at the stored code, and the smaller of the two |

The margin target of each corner comes from `signoff sim signoff/cam16x10_sky130.toml trim --samples 20 --corner C`, in which every sample draws `se_gen`, the row and the copies together. Its sigma of `trim.margin_mv` is stored with the sizes (section 4).

### 5.9 Trim command

`jonmatchsizer trim --kit sky130 --corner ss` finds the trim code of a corner and stores it in the sizes file. It writes the netlists from the sizes file into `build/<kit>/trim/<corner>`, draws `cam_word`, `ml_sense` and `se_gen` and extracts them with `signoff extract`, so that the code is chosen on the drawn cells as the sign-off bench chooses it. It then bisects over the codes, running the trim bench once for each code that it visits and printing that code's SE delay, low phase and decision, and takes the least code that meets the corner's target. A code whose low phase, with the PERR latch's set-up, does not fit (1 - h) of the 2.5 ns cycle is refused (finding R23), as is a corner where no code meets the target; either ends the command with a one-line error and exit status 1 and leaves the sizes file as it was. An unknown kit, an unknown corner, a missing sizes file, a corner without its sigma and run, or a missing ngspice, Magic or `signoff` ends it with a one-line error and exit status 2. When the stored code differs from the code at which the corner's sigma was measured, the command says so in its last line, because the Monte Carlo run of the trim bench takes the stored code and so can only follow the trim.

### 5.10 Error-line merge

`err_merge` sits in the strip between rows 7 and 8, at the row pitch. For each of the four error lines it holds the precharge PMOS, gated by PCB, and a keeper PMOS of 1.0 um length driven by a feedback inverter from the line. A NAND4 merges the four lines into `PERR_IN`, which rises when a line falls, and the PERR latch that follows is transparent while CLK is low and holds while CLK is high, so PERR stands from CLK rising until the output register takes it at the next falling edge. The line devices take the `perr_merge` section, which `err_load` also uses, and the latch the `err_merge` section, which `jonmatchsizer.sizing.err_merge.section()` computes by logical effort for 10 fF on PERR from the 4 fF that the refinement left at the NAND4's output. The layout and the figures are given in the cell notes (Storage-and-compare cells, SKY130, section 12).

`benches/err_merge.sp` runs the extracted cell with four extracted `perr_gate` rows and ten row pitches of wire on each line, and one row with a parity error pulling ERR0 from an ideal MATCH edge. The figures are given below.

| Figure | Measured |
|---|---|
| `err_merge.perr_ps` | ERR0 at 50 % to PERR at 50 % at the latch output |
| `err_merge.match_ps`, `err_merge.input_ps` | MATCH at 50 % to PERR, and to `PERR_IN` at the latch input |
| `err_merge.restore_ps` | CLK rising to ERR0 back at 95 % of VDD after the parity error |
| `err_merge.setup_ps` | least time from `PERR_IN` at 50 % to CLK rising at which PERR still holds a 1 through the high phase, bisected on the MATCH edge |
| `err_merge.held_pct` | PERR 20 ps before the output register takes it, in % of VDD |
| `err_merge.release_ps` | CLK falling to the held PERR falling, the output register's hold window |
| `err_merge.hold_mv`, `err_merge.trip_mv` | least level of the four lines through a 1 us low phase at 100 C with no row pulling, and the NAND4 trip at 100 C |

### 5.11 Macro interface

The macro's pins are those of the jonmatchsizer architecture, section 3. The timing that the drawn periphery sets so far is given below, from the extracted cells at ss (Storage-and-compare cells, SKY130, sections 11 to 14, runs of 2026-12-21). A pin without a figure has no drawn path yet.

| Pin | Direction | Width | Function | Timing at ss |
|---|---|---|---|---|
| CLK | input | 1 | high: precharge; falling edge: search or write | 447.9 ps from CK to the row, search-line and register branches of `clk_buf`, 17.8 ps skew between them |
| SRCH | input | 1 | search in this cycle | set-up 1.50 ns before CLK falls (parity tree and 50 ps of latch) |
| WE | input | 1 | write in this cycle (SRCH low) | |
| SD | input | 8 | search data | set-up 1.50 ns before CLK falls (1.69 ns at ss -40 C, 1.00 ns at tt, 0.76 ns at ff) |
| WA | input | 4 | write address | |
| WD | input | 8 | write data | |
| WPINV | input | 1 | write the inverted parity | |
| VRST | input | 1 | clears every valid bit | |
| TRIM | input | 3 | sense-enable delay code | one code per corner in the sizes file (section 4) |
| HIT | output | 1 | at least one valid row matches | |
| MA | output | 4 | highest matching address | |
| PERR | output | 1 | a matching row has a parity error | PERR latch set-up 16.6 ps before CLK rises; held 478.5 ps after CLK falls |
| VDD, VSS | supply | | core supply and ground | |

These figures assume a 2.5 ns cycle with CLK high for h = 0.33 of it (`clock.high_share` of the sizes file). At ss a search at that clock fails with the drawn `clk_buf`: PCB_ROW falls after CK falls, and the match lines are not precharged (open item `search_cycle`).

The set-up of SD and SRCH is the delay of the extracted parity tree, whose own wiring its sizing did not count, and 50 ps for the search-data latch. It takes 60 % of the 2.5 ns cycle at ss and is an open point of `par_gen`.
