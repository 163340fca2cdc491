* err_merge: error line to PERR, line restore, PERR latch set-up and keeper hold

* ------------------------------------------------------------------------------
* Timing
* ------------------------------------------------------------------------------

* The row_* parameters come from row_params.spice, which the configuration's
* [spice] include loads, so the deck holds no defaults for them.

.param t_fall1  = {row_start}
.param t_low    = {(1 - row_high) * row_period}
.param t_high   = {row_high * row_period}
.param t_rise1  = {t_fall1 + t_low}
.param t_fall2  = {t_fall1 + row_period}
.param t_match  = {t_fall1 + row_se_delay}

* MATCH returns to zero 150 ps after CLK rises, before the error lines'
* precharge starts at row_pre_on, so that a MATCH edge at the set-up limit
* still gives a whole fall of the line
.param match_off = 150e-12

* The output register takes PERR as CLK falls, so the latch must still hold
* a 1 just before that edge
.param t_held   = {t_fall2 - 20e-12}

* copies for the .control section
.csparam supply   = {vdd}
.csparam half     = {vdd / 2}
.csparam restored = {0.95 * vdd}
.csparam fall1    = {t_fall1}
.csparam rise1    = {t_rise1}
.csparam fall2    = {t_fall2}
.csparam held     = {t_held}
.csparam nominal  = {t_match}
.csparam low      = {t_low}
.csparam stop     = {t_fall2 + 1.2e-9}
.csparam long     = {1e-6}
.csparam long_end = {t_fall1 + 1e-6}

* ------------------------------------------------------------------------------
* Supplies and clocks
* ------------------------------------------------------------------------------

* CLK, PCB and MATCH are ramps of time, so that the low phase and the MATCH
* edge can be moved by DC sources with alter between runs
Vdd   vdd   0 {vdd}
Vss   vss   0 0
Vlow  tlow  0 dc {t_low}
Vtm   tm    0 dc {t_match}

.func ramp(t) {min(1, max(0, t / row_edge))}
Bclk   clk   0 v = {vdd} * (1 - ramp(time - {t_fall1}) + ramp(time - {t_fall1} - v(tlow))
+                  - ramp(time - {t_fall1} - v(tlow) - {t_high}))
Bpcb   pcb   0 v = {vdd} * (ramp(time - {t_fall1}) - ramp(time - {t_fall1} - v(tlow) - {row_pre_on})
+                  + ramp(time - {t_fall1} - v(tlow) - {t_high}))
Bmatch match 0 v = {vdd} * (ramp(time - v(tm)) - ramp(time - {t_fall1} - v(tlow) - {match_off}))

* ------------------------------------------------------------------------------
* Error lines
* ------------------------------------------------------------------------------

* Four rows of perr_gate on each line and its wire of ten row pitches. Row 1
* of ERR0 has a parity error: PE is held high and MATCH pulls the line down.
Vpe   pe    0 {vdd}
X1    err0  match pe   pcb vdd vss perr_gate
X2    err0  vss   vss  pcb vdd vss perr_gate
X3    err0  vss   vss  pcb vdd vss perr_gate
X4    err0  vss   vss  pcb vdd vss perr_gate
X5    err1  vss   vss  pcb vdd vss perr_gate
X6    err1  vss   vss  pcb vdd vss perr_gate
X7    err1  vss   vss  pcb vdd vss perr_gate
X8    err1  vss   vss  pcb vdd vss perr_gate
X9    err2  vss   vss  pcb vdd vss perr_gate
X10   err2  vss   vss  pcb vdd vss perr_gate
X11   err2  vss   vss  pcb vdd vss perr_gate
X12   err2  vss   vss  pcb vdd vss perr_gate
X13   err3  vss   vss  pcb vdd vss perr_gate
X14   err3  vss   vss  pcb vdd vss perr_gate
X15   err3  vss   vss  pcb vdd vss perr_gate
X16   err3  vss   vss  pcb vdd vss perr_gate
Cw0   err0  0 {row_c_err_wire}
Cw1   err1  0 {row_c_err_wire}
Cw2   err2  0 {row_c_err_wire}
Cw3   err3  0 {row_c_err_wire}

Xmerge err0 err1 err2 err3 pcb clk perr vdd vss err_merge
Cperr  perr  0 10f

.ic v(err0)={vdd} v(err1)={vdd} v(err2)={vdd} v(err3)={vdd}

* NAND4 trip: a second cell with ERR0 ramped down slowly in the long low
* phase and the other lines held high. A DC sweep needed gmin stepping at
* every point at ff and -40 C and ran for minutes.
Vtrip  line  0 pwl(0 {vdd} {t_fall1 + 100e-9} {vdd} {t_fall1 + 900e-9} 0)
Xtrip  line vdd vdd vdd vdd clk perrt vdd vss err_merge

* ------------------------------------------------------------------------------
* Measurements
* ------------------------------------------------------------------------------

.control
* one search with a parity error on ERR0
tran 2p $&stop
meas tran t_match when v(match)=$&half rise=1
meas tran t_line  when v(err0)=$&half fall=1
meas tran t_in    when v(xmerge.perr_in)=$&half rise=1
meas tran t_perr  when v(perr)=$&half rise=1
meas tran t_rise  when v(clk)=$&half rise=1
meas tran t_back  when v(err0)=$&restored rise=1 from=$&rise1
meas tran t_fall  when v(clk)=$&half fall=1 from=$&rise1
meas tran t_open  when v(perr)=$&half fall=1 from=$&fall2
meas tran held_v  find v(perr) at=$&held
let perr_ps    = (t_perr - t_line) * 1e12
let match_ps   = (t_perr - t_match) * 1e12
let input_ps   = (t_in - t_match) * 1e12
let restore_ps = (t_back - t_rise) * 1e12
let release_ps = (t_open - t_fall) * 1e12
let held_pct   = held_v / supply * 100
echo "perr_ps = $&perr_ps"
echo "match_ps = $&match_ps"
echo "input_ps = $&input_ps"
echo "restore_ps = $&restore_ps"
echo "release_ps = $&release_ps"
echo "held_pct = $&held_pct"
destroy

* Set-up: the MATCH edge is moved by alter, and the latest edge whose PERR
* still holds a 1 when the high phase ends gives the set-up, taken from
* PERR_IN at 50 % to CLK at 50 %. The loop lives in the const plot.
setplot const
let early = nominal
let late  = rise1 + 0.05e-9
let setup_ps = 0
let step = 0
while step < 10
  setplot const
  let middle = (early + late) / 2
  alter vtm dc = $&middle
  tran 2p $&held
  meas tran q     find v(perr) at=$&held
  meas tran t_in  when v(xmerge.perr_in)=$&half rise=1
  meas tran t_clk when v(clk)=$&half rise=1
  set q_text = "$&q"
  let margin = (t_clk - t_in) * 1e12
  set margin_text = "$&margin"
  destroy
  setplot const
  if $q_text > $&half
    let early = middle
    let setup_ps = $margin_text
  else
    let late = middle
  end
  let step = step + 1
end
echo "setup_ps = $&setup_ps"

* Keeper hold: a low phase of 1 us at 100 C with no row pulling, then the
* least level of the four lines, and the NAND4 trip at the same point
setplot const
alter vtm dc = 2e-6
alter vlow dc = $&long
option temp = 100
tran 1n $&long_end
meas tran least0 min v(err0) from=$&fall1 to=$&long_end
meas tran least1 min v(err1) from=$&fall1 to=$&long_end
meas tran least2 min v(err2) from=$&fall1 to=$&long_end
meas tran least3 min v(err3) from=$&fall1 to=$&long_end
let least = least0
if least1 < least
  let least = least1
end
if least2 < least
  let least = least2
end
if least3 < least
  let least = least3
end
let hold_mv = least * 1000
echo "hold_mv = $&hold_mv"
meas tran t_trip when v(xtrip.perr_in)=$&half rise=1
meas tran trip find v(line) at=t_trip
let trip_mv = trip * 1000
echo "trip_mv = $&trip_mv"
.endc
.end
