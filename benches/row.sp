* row: margins, timing and energy of one word row

* ------------------------------------------------------------------------------
* Timing
* ------------------------------------------------------------------------------

* The row_* parameters come from row_params.spice, which jonmatchsizer netlist
* writes beside the cell netlists and the configuration's [spice] include loads.
* The deck therefore holds no defaults for them, because its own .param would win.

.param t_fall1   = {row_start}
.param t_low     = {(1 - row_high) * row_period}
.param t_rise1   = {t_fall1 + t_low}
.param t_fall2   = {t_fall1 + row_period}
.param t_rise2   = {t_rise1 + row_period}
.param t_fall3   = {t_fall2 + row_period}
.param t_rise3   = {t_rise2 + row_period}
.param t_fall4   = {t_fall3 + row_period}
.param t_se      = {t_fall1 + row_se_delay - row_se_edge / 2}
.param t_sl      = {t_fall1 + row_sl_delay - row_sl_edge / 2}
.param t_decide2 = {t_se + row_se_edge + row_decide + row_period}
.param t_decide3 = {t_decide2 + row_period}

* The encoder reads MATCH_H in the high phase and needs row_encoder of it, so
* the held match of the third search is read at the latest start it allows.
.param t_held3   = {t_rise3 + row_high * row_period - row_encoder}

* The match comes first on purpose, because a miss that follows a held match
* latches later than one that starts from the operating point. The third
* search is the first again, a match straight after the miss.

* copies for the .control section
.csparam supply      = {vdd}
.csparam half        = {vdd / 2}
.csparam fall2       = {t_fall2}
.csparam rise2       = {t_rise2}
.csparam fall3       = {t_fall3}
.csparam rise3       = {t_rise3}
.csparam decide2     = {t_decide2}
.csparam decide3     = {t_decide3}
.csparam held3       = {t_held3}
.csparam stop        = {max(t_rise3 + row_se_off + row_se_edge, t_held3) + 20e-12}
.csparam stop_bisect = {t_decide3 + 50e-12}
.csparam span        = {row_span}
.csparam steps       = {row_steps}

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
Vse   se    0 pulse(0 {vdd} {t_se} {row_se_edge} {row_se_edge} {t_low + row_se_off - row_se_delay - row_se_edge / 2} {row_period})

* ------------------------------------------------------------------------------
* Search lines, with the gates and wire of the other rows
* ------------------------------------------------------------------------------

* Cycles 1 and 3 search the stored word, cycle 2 the same word with bit 0
* set. Every source returns through Vret, whose current is their sum.

Vret  ret   0 0

* bit 0 and the search parity change in cycle 2
Vslb0 slb0  ret pwl(0 0 {t_sl} 0 {t_sl + row_sl_edge} {vdd} {t_sl + t_low} {vdd} {t_sl + t_low + row_sl_edge} 0
+ {t_sl + 2 * row_period} 0 {t_sl + 2 * row_period + row_sl_edge} {vdd})
Vslbp slbp  ret pwl(0 0 {t_sl} 0 {t_sl + row_sl_edge} {vdd} {t_sl + t_low} {vdd} {t_sl + t_low + row_sl_edge} 0
+ {t_sl + 2 * row_period} 0 {t_sl + 2 * row_period + row_sl_edge} {vdd})
Vsl0  sl0   ret pwl(0 0 {t_sl + row_period} 0 {t_sl + row_period + row_sl_edge} {vdd} {t_sl + row_period + t_low} {vdd} {t_sl + row_period + t_low + row_sl_edge} 0)
Vslp  slp   ret pwl(0 0 {t_sl + row_period} 0 {t_sl + row_period + row_sl_edge} {vdd} {t_sl + row_period + t_low} {vdd} {t_sl + row_period + t_low + row_sl_edge} 0)

* bits 1 to 7 and the valid bit, every cycle
Vslb1 slb1  ret pulse(0 {vdd} {t_sl} {row_sl_edge} {row_sl_edge} {t_low - row_sl_edge} {row_period})
Vsl2  sl2   ret pulse(0 {vdd} {t_sl} {row_sl_edge} {row_sl_edge} {t_low - row_sl_edge} {row_period})
Vslb3 slb3  ret pulse(0 {vdd} {t_sl} {row_sl_edge} {row_sl_edge} {t_low - row_sl_edge} {row_period})
Vsl4  sl4   ret pulse(0 {vdd} {t_sl} {row_sl_edge} {row_sl_edge} {t_low - row_sl_edge} {row_period})
Vslb5 slb5  ret pulse(0 {vdd} {t_sl} {row_sl_edge} {row_sl_edge} {t_low - row_sl_edge} {row_period})
Vsl6  sl6   ret pulse(0 {vdd} {t_sl} {row_sl_edge} {row_sl_edge} {t_low - row_sl_edge} {row_period})
Vslb7 slb7  ret pulse(0 {vdd} {t_sl} {row_sl_edge} {row_sl_edge} {t_low - row_sl_edge} {row_period})
Vslv  slv   ret pulse(0 {vdd} {t_sl} {row_sl_edge} {row_sl_edge} {t_low - row_sl_edge} {row_period})

* lines that stay low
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
* Row
* ------------------------------------------------------------------------------

Xrow  wl vrst pcb se clk err match matchh pe
+ vdd vdd sl0 slb0 vdd vdd sl1 slb1 vdd vdd sl2 slb2 vdd vdd sl3 slb3
+ vdd vdd sl4 slb4 vdd vdd sl5 slb5 vdd vdd sl6 slb6 vdd vdd sl7 slb7
+ vdd vdd slv slbv vdd vdd slp slbp vdd vss cam_word

* Error line: the stack drains of the other rows on it and its wire, as
* word.loads() of the sizing gives them for one simulated row, then its share
* of err_merge (precharge, keeper, NAND4) and the PERR latch's input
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
* Decision copies and trip point
* ------------------------------------------------------------------------------

* Each copy reads the row's ML with an offset: A raises the line of cycle 2's
* miss, B lowers the line of cycle 3's match, which follows the miss. Both
* take the row's SE and CLK.
* A copy's decision is read at its master node Y, which closes when SE rises;
* OUT_H follows it through the slave, which at ss is 0.35 ns too slow.
Voffa offa  0 dc 0
Voffb offb  0 dc 0
Ecpa  linea 0 vol='v(xrow.ml) + v(offa)'
Ecpb  lineb 0 vol='v(xrow.ml) - v(offb)'
Xcpa  linea se clk outa holda missa vddc vss ml_sense
Xcpb  lineb se clk outb holdb missb vddc vss ml_sense

* Spare sense for the trip point: the line level at which the sense PMOS pulls
* X to half supply against the reference stack, with the sense's own reset off
* (CLK and SE low)
Vline  line  0 {vdd}
Xtrip  line  vss vss outt holdt misst vddc vss ml_sense
Xref   xtrip.x vddc vss trip_ref

* ------------------------------------------------------------------------------
* Measurements
* ------------------------------------------------------------------------------

.control
dc vline 0 $&supply 0.01
meas dc vtrip when v(xtrip.x)=$&half
set vtrip_text = "$&vtrip"

* one run with both offsets at zero
tran 20p $&stop
meas tran t_sl     when v(sl0)=$&half rise=1 from=$&fall2
meas tran t_ml     when v(xrow.ml)=$vtrip_text fall=1 from=$&fall2
meas tran t_se50   when v(se)=$&half rise=1
meas tran t_match  when v(match)=$&half rise=1
meas tran t_err    when v(err)=$&half fall=1
meas tran t_perr   when v(perr)=$&half rise=1
meas tran d_a      find v(xcpa.y) at=$&decide2
meas tran d_b      find v(xcpb.y) at=$&decide3
meas tran match3   max v(match) from=$&fall3 to=$&rise3
meas tran held3    find v(matchh) at=$&held3
meas tran t_held   when v(matchh)=$&half rise=1 from=$&fall3
meas tran t_se3    when v(se)=$&half rise=1 from=$&fall3
meas tran q_vdd    integ i(vdd) from=$&fall2 to=$&fall3
meas tran q_sl     integ i(vret) from=$&fall2 to=$&rise2
let miss_ps   = (t_ml - t_sl) * 1e12
let latch_ps  = (t_match - t_se50) * 1e12
let parity_ps = (t_err - t_match) * 1e12
let perr_ps   = (t_perr - t_match) * 1e12
let held_ps   = (t_held - t_se3) * 1e12
let energy_fj = -(q_vdd + q_sl) * supply * 1e15
echo "miss_ps = $&miss_ps"
echo "latch_ps = $&latch_ps"
echo "parity_ps = $&parity_ps"
echo "perr_ps = $&perr_ps"
echo "held_ps = $&held_ps"
echo "energy_fj = $&energy_fj"
echo "match3_v = $&match3"
echo "held3_v = $&held3"
let match3_pct = match3 / supply * 100
let held3_pct  = held3 / supply * 100
echo "match3_pct = $&match3_pct"
echo "held3_pct = $&held3_pct"
set a_text = "$&d_a"
set b_text = "$&d_b"
destroy

* Offsets bisected with alter on DC sources, so the sample keeps its mismatch.
* A copy that decides wrongly at zero offset is bisected below zero instead,
* so its margin is printed negative. The loop lives in the const plot, which
* every tran plot can see.
setplot const
let lo_a = 0
let hi_a = span
if $a_text > $&half
  let lo_a = -span
  let hi_a = 0
end
let lo_b = 0
let hi_b = span
if $b_text < $&half
  let lo_b = -span
  let hi_b = 0
end
let step = 0
while step < steps
  setplot const
  let mid_a = (lo_a + hi_a) / 2
  let mid_b = (lo_b + hi_b) / 2
  alter voffa dc = $&mid_a
  alter voffb dc = $&mid_b
  tran 20p $&stop_bisect
  meas tran qa find v(xcpa.y) at=$&decide2
  meas tran qb find v(xcpb.y) at=$&decide3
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
.endc
.end
