* trim: SE delay, decision and low phase at each trim code

* ------------------------------------------------------------------------------
* Timing
* ------------------------------------------------------------------------------

* The row_* parameters come from row_params.spice, as in the row bench. SE is
* made by se_gen, so the decision times follow the SE that each run measures.
* Three searches: a match whose parity fails, a one-bit miss whose parity
* holds, and the first match again, straight after the miss.

.param t_fall1   = {row_start}
.param t_low     = {(1 - row_high) * row_period}
.param t_fall2   = {t_fall1 + row_period}
.param t_fall3   = {t_fall2 + row_period}
.param t_rise3   = {t_fall3 + t_low}
.param t_sl      = {t_fall1 + row_sl_delay - row_sl_edge / 2}
.param t_slr     = {t_fall1 + row_slr_delay - row_sl_edge / 2}

* copies for the .control section
.csparam supply      = {vdd}
.csparam half        = {vdd / 2}
.csparam tenth       = {vdd / 10}
.csparam fall1       = {t_fall1}
.csparam fall2       = {t_fall2}
.csparam fall3       = {t_fall3}
.csparam decide      = {row_se_edge / 2 + row_decide}
.csparam stop        = {t_rise3 + 0.4e-9}
.csparam span        = {row_span}
.csparam steps       = {row_trim_steps}
.csparam target      = {row_target}
.csparam stored      = {row_code}
.csparam latch_setup = {row_setup}
.csparam low_limit   = {t_low}
.csparam first_code  = 0
.csparam last_code   = 7
.csparam bisect      = 1

* ------------------------------------------------------------------------------
* Supplies and clocks
* ------------------------------------------------------------------------------

Vdd   vdd   0 {vdd}
Vddc  vddc  0 {vdd}
Vss   vss   0 0
Vwl   wl    0 0
Vrst  vrst  0 0
Vclk  clk   0 pulse({vdd} 0 {t_fall1} {row_edge} {row_edge} {t_low - row_edge} {row_period})
Vpcb  pcb   0 pulse(0 {vdd} {t_fall1} {row_edge} {row_edge} {t_low + row_pre_on - row_edge} {row_period})

* trim code, set by alter
Vtrim0 trim0 0 dc 0
Vtrim1 trim1 0 dc 0
Vtrim2 trim2 0 dc 0

* ------------------------------------------------------------------------------
* Search lines
* ------------------------------------------------------------------------------

* Searches 1 and 3 look for the stored word, search 2 for the same word with
* bit 0 set, so bit 0 and the search parity change in search 2. The replica
* line rises in every search.

Vret  ret   0 0

Vslr  slr   ret pulse(0 {vdd} {t_slr} {row_sl_edge} {row_sl_edge} {t_low - row_sl_edge} {row_period})

Vslb0 slb0  ret pwl(0 0 {t_sl} 0 {t_sl + row_sl_edge} {vdd} {t_sl + t_low} {vdd} {t_sl + t_low + row_sl_edge} 0
+ {t_sl + 2 * row_period} 0 {t_sl + 2 * row_period + row_sl_edge} {vdd})
Vslbp slbp  ret pwl(0 0 {t_sl} 0 {t_sl + row_sl_edge} {vdd} {t_sl + t_low} {vdd} {t_sl + t_low + row_sl_edge} 0
+ {t_sl + 2 * row_period} 0 {t_sl + 2 * row_period + row_sl_edge} {vdd})
Vsl0  sl0   ret pwl(0 0 {t_sl + row_period} 0 {t_sl + row_period + row_sl_edge} {vdd} {t_sl + row_period + t_low} {vdd} {t_sl + row_period + t_low + row_sl_edge} 0)
Vslp  slp   ret pwl(0 0 {t_sl + row_period} 0 {t_sl + row_period + row_sl_edge} {vdd} {t_sl + row_period + t_low} {vdd} {t_sl + row_period + t_low + row_sl_edge} 0)

Vslb1 slb1  ret pulse(0 {vdd} {t_sl} {row_sl_edge} {row_sl_edge} {t_low - row_sl_edge} {row_period})
Vsl2  sl2   ret pulse(0 {vdd} {t_sl} {row_sl_edge} {row_sl_edge} {t_low - row_sl_edge} {row_period})
Vslb3 slb3  ret pulse(0 {vdd} {t_sl} {row_sl_edge} {row_sl_edge} {t_low - row_sl_edge} {row_period})
Vsl4  sl4   ret pulse(0 {vdd} {t_sl} {row_sl_edge} {row_sl_edge} {t_low - row_sl_edge} {row_period})
Vslb5 slb5  ret pulse(0 {vdd} {t_sl} {row_sl_edge} {row_sl_edge} {t_low - row_sl_edge} {row_period})
Vsl6  sl6   ret pulse(0 {vdd} {t_sl} {row_sl_edge} {row_sl_edge} {t_low - row_sl_edge} {row_period})
Vslb7 slb7  ret pulse(0 {vdd} {t_sl} {row_sl_edge} {row_sl_edge} {t_low - row_sl_edge} {row_period})
Vslv  slv   ret pulse(0 {vdd} {t_sl} {row_sl_edge} {row_sl_edge} {t_low - row_sl_edge} {row_period})

Vsl1  sl1   ret 0
Vslb2 slb2  ret 0
Vsl3  sl3   ret 0
Vslb4 slb4  ret 0
Vsl5  sl5   ret 0
Vslb6 slb6  ret 0
Vsl7  sl7   ret 0
Vslbv slbv  ret 0

Csl0  sl0   0 {row_c_sl}
Cslb0 slb0  0 {row_c_sl}
Csl1  sl1   0 {row_c_sl}
Cslb1 slb1  0 {row_c_sl}
Csl2  sl2   0 {row_c_sl}
Cslb2 slb2  0 {row_c_sl}
Csl3  sl3   0 {row_c_sl}
Cslb3 slb3  0 {row_c_sl}
Csl4  sl4   0 {row_c_sl}
Cslb4 slb4  0 {row_c_sl}
Csl5  sl5   0 {row_c_sl}
Cslb5 slb5  0 {row_c_sl}
Csl6  sl6   0 {row_c_sl}
Cslb6 slb6  0 {row_c_sl}
Csl7  sl7   0 {row_c_sl}
Cslb7 slb7  0 {row_c_sl}
Cslv  slv   0 {row_c_sl}
Cslbv slbv  0 {row_c_sl}
Cslp  slp   0 {row_c_sl}
Cslbp slbp  0 {row_c_sl}

* ------------------------------------------------------------------------------
* Sense enable, with the row and the senses of the other fifteen rows
* ------------------------------------------------------------------------------

Xse   slr clk pcb trim0 trim1 trim2 se vdd vss se_gen

* Every row has two senses on SE, each with its piece of the SE column. The
* other rows match, so their senses only load SE.
Xload vdd se clk outq holdq missq vdd vss ml_sense m=30

Xrow  wl vrst pcb se clk err match matchh pe
+ vdd vdd sl0 slb0 vdd vdd sl1 slb1 vdd vdd sl2 slb2 vdd vdd sl3 slb3
+ vdd vdd sl4 slb4 vdd vdd sl5 slb5 vdd vdd sl6 slb6 vdd vdd sl7 slb7
+ vdd vdd slv slbv vdd vdd slp slbp vdd vss cam_word

* Error line: the stack drains of the other rows on it and its wire, then its
* share of err_merge (precharge, keeper, NAND4) and the PERR latch's input
Cerr  err   0 {row_c_err}
Xerr  err   pcb perr vdd vss err_load
Cperr perr  0 {row_c_perr}

* stored data 01010100 (bit 7 first), valid 1, parity 1 where 0 is right
.ic v(xrow.xb0.q)=0      v(xrow.xb0.qb)={vdd}
.ic v(xrow.xb1.q)=0      v(xrow.xb1.qb)={vdd}
.ic v(xrow.xb2.q)={vdd}  v(xrow.xb2.qb)=0
.ic v(xrow.xb3.q)=0      v(xrow.xb3.qb)={vdd}
.ic v(xrow.xb4.q)={vdd}  v(xrow.xb4.qb)=0
.ic v(xrow.xb5.q)=0      v(xrow.xb5.qb)={vdd}
.ic v(xrow.xb6.q)={vdd}  v(xrow.xb6.qb)=0
.ic v(xrow.xb7.q)=0      v(xrow.xb7.qb)={vdd}
.ic v(xrow.xv.q)={vdd}   v(xrow.xv.qb)=0
.ic v(xrow.xp.q)={vdd}   v(xrow.xp.qb)=0
.ic v(xrow.ml)={vdd}     v(xrow.pl)={vdd}  v(err)={vdd}

* ------------------------------------------------------------------------------
* Decision copies
* ------------------------------------------------------------------------------

* As in the row bench, read at the master node Y. Both take the generated SE.
* A decides in search 2, the miss; B in search 3, the match after the miss.
Voffa offa  0 dc 0
Voffb offb  0 dc 0
Ecpa  linea 0 vol='v(xrow.ml) + v(offa)'
Ecpb  lineb 0 vol='v(xrow.ml) - v(offb)'
Xcpa  linea se clk outa holda missa vddc vss ml_sense
Xcpb  lineb se clk outb holdb missb vddc vss ml_sense

* ------------------------------------------------------------------------------
* Measurements
* ------------------------------------------------------------------------------

* Each code is decided by one run with both copies at the target offset. That
* run also gives the SE delays, the low phase to PERR with the latch's set-up,
* and how long before CLK falls each sense node of the row is back under a
* tenth of VDD after its line fell. Only at the code stored for the corner are
* the two offsets bisected. A copy is read no later than 20 ps before SE
* falls, because the falling SE reopens the master. An edge that does not
* come before the run ends is taken at its end: a late code whose PERR never
* rises does not fit the low phase, and a sense node that stays high gives a
* negative reserve.
.control
let target_mv = target * 1000
let limit_ps = low_limit * 1e12
echo "target_mv = $&target_mv"
echo "low_limit_ps = $&limit_ps"
echo "stored_code = $&stored"
if stored < 0
  echo "trim: no trim code is stored for this corner"
  quit 1
end
let code = first_code
while code <= last_code
  setplot const
  let bit0 = code - 2 * floor(code / 2)
  let bit1 = floor(code / 2) - 2 * floor(code / 4)
  let bit2 = floor(code / 4)
  let v0 = bit0 * supply
  let v1 = bit1 * supply
  let v2 = bit2 * supply
  alter vtrim0 dc = $&v0
  alter vtrim1 dc = $&v1
  alter vtrim2 dc = $&v2
  alter voffa dc = $&target
  alter voffb dc = $&target
  set label = "$&code"

  tran 20p $&stop
  meas tran t_clk1 when v(clk)=$&half fall=1
  meas tran t_clk2 when v(clk)=$&half fall=2
  meas tran t_clk3 when v(clk)=$&half fall=3
  meas tran t_up1  when v(clk)=$&half rise=1
  meas tran t_up2  when v(clk)=$&half rise=2
  meas tran t_up3  when v(clk)=$&half rise=3
  meas tran t_se1  when v(se)=$&half rise=1
  meas tran t_se2  when v(se)=$&half rise=2
  meas tran t_se3  when v(se)=$&half rise=3
  let t_off2 = stop
  let t_off3 = stop
  let t_perr = stop
  let t_xpl  = stop
  let t_xml  = stop
  meas tran t_off2 when v(se)=$&half fall=1 from=$&t_up2
  meas tran t_off3 when v(se)=$&half fall=1 from=$&t_up3
  meas tran t_perr when v(perr)=$&half rise=1 from=$&fall3
  meas tran t_xpl  when v(xrow.xsp.x)=$&tenth fall=1 from=$&t_up1
  meas tran t_xml  when v(xrow.xsm.x)=$&tenth fall=1 from=$&t_up2
  let se_ps    = (t_se2 - t_clk2) * 1e12
  let first_ps = (t_se1 - t_clk1) * 1e12
  let off_ps   = (t_off2 - t_up2) * 1e12
  let low_ps   = (t_perr - t_clk3 + latch_setup) * 1e12
  let spare_pl = (t_clk2 - t_xpl) * 1e12
  let spare_ml = (t_clk3 - t_xml) * 1e12
  let at_a = t_se2 + decide
  if at_a > t_off2 - 20e-12
    let at_a = t_off2 - 20e-12
  end
  let at_b = t_se3 + decide
  if at_b > t_off3 - 20e-12
    let at_b = t_off3 - 20e-12
  end
  meas tran d_a find v(xcpa.y) at=$&at_a
  meas tran d_b find v(xcpb.y) at=$&at_b
  let pass = 0
  if d_a < half
    if d_b > half
      let pass = 1
    end
  end
  set se_text = "$&se_ps"
  set first_text = "$&first_ps"
  set off_text = "$&off_ps"
  set low_text = "$&low_ps"
  set pl_text = "$&spare_pl"
  set ml_text = "$&spare_ml"
  set pass_text = "$&pass"
  if code = stored
    set at_a_text = "$&at_a"
    set at_b_text = "$&at_b"
    let stop_b = at_b + 50e-12
    set stop_text = "$&stop_b"
    set stored_pass_a = "$&d_a"
    set stored_pass_b = "$&d_b"
  end
  destroy
  echo "se_ps_$label = $se_text"
  echo "se_first_ps_$label = $first_text"
  echo "se_off_ps_$label = $off_text"
  echo "low_ps_$label = $low_text"
  echo "reserve_pl_ps_$label = $pl_text"
  echo "reserve_ml_ps_$label = $ml_text"
  echo "pass_$label = $pass_text"
  let code = code + 1
end

* bisection at the stored code, from the side of the target that its run gave
setplot const
if bisect > 0
let bit0 = stored - 2 * floor(stored / 2)
let bit1 = floor(stored / 2) - 2 * floor(stored / 4)
let bit2 = floor(stored / 4)
let v0 = bit0 * supply
let v1 = bit1 * supply
let v2 = bit2 * supply
alter vtrim0 dc = $&v0
alter vtrim1 dc = $&v1
alter vtrim2 dc = $&v2
let lo_a = target
let hi_a = span
if $stored_pass_a > $&half
  let lo_a = -span
  let hi_a = target
end
let lo_b = target
let hi_b = span
if $stored_pass_b < $&half
  let lo_b = -span
  let hi_b = target
end
let step = 0
while step < steps
  setplot const
  let mid_a = (lo_a + hi_a) / 2
  let mid_b = (lo_b + hi_b) / 2
  alter voffa dc = $&mid_a
  alter voffb dc = $&mid_b
  tran 20p $stop_text
  meas tran qa find v(xcpa.y) at=$at_a_text
  meas tran qb find v(xcpb.y) at=$at_b_text
  set qa_text = "$&qa"
  set qb_text = "$&qb"
  destroy
  setplot const
  if $qa_text < $&half
    let lo_a = mid_a
  else
    let hi_a = mid_a
  end
  if $qb_text > $&half
    let lo_b = mid_b
  else
    let hi_b = mid_b
  end
  let step = step + 1
end
let miss_mv = lo_a * 1000
let match_mv = lo_b * 1000
echo "miss_mv = $&miss_mv"
echo "match_mv = $&match_mv"
end
.endc
.end
