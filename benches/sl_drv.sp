* sl_drv: search-line and replica-line delay after each clock edge

* ------------------------------------------------------------------------------
* Clock, data and loads
* ------------------------------------------------------------------------------

* A 2.5 ns clock with 40 ps edges and the row bench's high share. The first
* search is for a 1 and the second for a 0, and SD changes in the middle of
* the high phase between them. Each line carries the load that the sizing
* computes at ss (jonmatchsizer.sizing.sl_drv), held at every corner.
.param ck_period = 2.5e-9
.param ck_edge   = 40e-12
.param ck_fall   = 0.5e-9
.param ck_low    = {(1 - row_high) * ck_period}
.param sd_change = {ck_fall + ck_low + row_high * ck_period / 2}

.param c_line    = 35.4f
.param c_slr     = 23.1f

.csparam half    = {vdd / 2}
.csparam low10   = {vdd / 10}
.csparam high90  = {vdd * 9 / 10}
.csparam stop    = {ck_fall + ck_period + ck_low + 0.5e-9}

Vdd   vdd   0 {vdd}
Vss   vss   0 0
Vck   clk   0 pulse({vdd} 0 {ck_fall} {ck_edge} {ck_edge} {ck_low - ck_edge} {ck_period})
Vsd   sd    0 pwl(0 {vdd} {sd_change} {vdd} {sd_change + ck_edge} 0)

Xdrv  sd clk sl slb vdd vss sl_drv
Xslr  clk slr vdd vss slr_drv

Csl   sl    0 {c_line}
Cslb  slb   0 {c_line}
Cslr  slr   0 {c_slr}

* ------------------------------------------------------------------------------
* Measures
* ------------------------------------------------------------------------------

* SL switches in the first search and SLB in the second. The line that does
* not switch must stay low, so its peak is reported.
.control
tran 2p $&stop

meas tran ck_f1 when v(clk)=$&half fall=1
meas tran ck_r1 when v(clk)=$&half rise=1
meas tran ck_f2 when v(clk)=$&half fall=2
meas tran ck_r2 when v(clk)=$&half rise=2

meas tran sl_r   when v(sl)=$&half rise=1
meas tran sl_f   when v(sl)=$&half fall=1
meas tran slb_r  when v(slb)=$&half rise=1
meas tran slb_f  when v(slb)=$&half fall=1
meas tran slr_r  when v(slr)=$&half rise=1

meas tran sl_tr  trig v(sl)  val=$&low10 rise=1 targ v(sl)  val=$&high90 rise=1
meas tran sl_tf  trig v(sl)  val=$&high90 fall=1 targ v(sl)  val=$&low10 fall=1
meas tran slb_tr trig v(slb) val=$&low10 rise=1 targ v(slb) val=$&high90 rise=1
meas tran slb_tf trig v(slb) val=$&high90 fall=1 targ v(slb) val=$&low10 fall=1

meas tran slb_idle max v(slb) from=$&ck_f1 to=$&ck_r1
meas tran sl_idle  max v(sl)  from=$&ck_f2 to=$&stop

let d_sl_r  = (sl_r - ck_f1) * 1e12
let d_sl_f  = (sl_f - ck_r1) * 1e12
let d_slb_r = (slb_r - ck_f2) * 1e12
let d_slb_f = (slb_f - ck_r2) * 1e12
let d_slr_r = (slr_r - ck_f1) * 1e12
let worst   = max(max(d_sl_r, d_sl_f), max(d_slb_r, d_slb_f))
let edge    = max(max(sl_tr, sl_tf), max(slb_tr, slb_tf)) * 1e12
let idle    = max(slb_idle, sl_idle) * 1e3

echo "sl_rise_ps = $&d_sl_r"
echo "sl_fall_ps = $&d_sl_f"
echo "slb_rise_ps = $&d_slb_r"
echo "slb_fall_ps = $&d_slb_f"
echo "sl_ps = $&worst"
echo "edge_ps = $&edge"
echo "slr_ps = $&d_slr_r"
echo "idle_mv = $&idle"
.endc

.end
