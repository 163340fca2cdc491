* clk_buf: insertion delay, skew and edge rate of each clock branch

* ------------------------------------------------------------------------------
* Clock and loads
* ------------------------------------------------------------------------------

* A 2.5 ns clock with 40 ps edges and the row bench's high share. The second
* cycle is measured. Each branch carries the load that the sizing computes at
* ss (jonmatchsizer.sizing.clk_buf.loads), held at every corner.
.param ck_period = 2.5e-9
.param ck_edge   = 40e-12
.param ck_fall   = 0.5e-9
.param ck_low    = {(1 - row_high) * ck_period}

.param c_row     = 177.8f
.param c_pcb_row = 122.2f
.param c_pcb_err = 26.5f
.param c_sl      = 43.7f
.param c_reg     = 65.7f

.csparam half    = {vdd / 2}
.csparam low10   = {vdd / 10}
.csparam high90  = {vdd * 9 / 10}
.csparam stop    = {ck_fall + 2 * ck_period + 0.2e-9}

Vdd   vdd   0 {vdd}
Vss   vss   0 0
Vck   ck    0 pulse({vdd} 0 {ck_fall} {ck_edge} {ck_edge} {ck_low - ck_edge} {ck_period})

Xbuf  ck clk_row pcb_row pcb_err clk_sl clk_reg vdd vss clk_buf

Crow  clk_row 0 {c_row}
Cpr   pcb_row 0 {c_pcb_row}
Cpe   pcb_err 0 {c_pcb_err}
Csl   clk_sl  0 {c_sl}
Creg  clk_reg 0 {c_reg}

* ------------------------------------------------------------------------------
* Measures
* ------------------------------------------------------------------------------

* CLK branches follow CK, PCB branches are inverted. Skew is taken between
* the three CLK branches, which capture against each other, for each edge.
.control
tran 2p $&stop

meas tran ck_f when v(ck)=$&half fall=2
meas tran ck_r when v(ck)=$&half rise=2

meas tran row_f when v(clk_row)=$&half fall=2
meas tran row_r when v(clk_row)=$&half rise=2
meas tran sl_f  when v(clk_sl)=$&half fall=2
meas tran sl_r  when v(clk_sl)=$&half rise=2
meas tran reg_f when v(clk_reg)=$&half fall=2
meas tran reg_r when v(clk_reg)=$&half rise=2
meas tran pr_r  when v(pcb_row)=$&half rise=2
meas tran pr_f  when v(pcb_row)=$&half fall=2
meas tran pe_r  when v(pcb_err)=$&half rise=2
meas tran pe_f  when v(pcb_err)=$&half fall=2

meas tran row_tr trig v(clk_row) val=$&low10 rise=2 targ v(clk_row) val=$&high90 rise=2
meas tran row_tf trig v(clk_row) val=$&high90 fall=2 targ v(clk_row) val=$&low10 fall=2
meas tran sl_tr  trig v(clk_sl)  val=$&low10 rise=2 targ v(clk_sl)  val=$&high90 rise=2
meas tran sl_tf  trig v(clk_sl)  val=$&high90 fall=2 targ v(clk_sl)  val=$&low10 fall=2
meas tran reg_tr trig v(clk_reg) val=$&low10 rise=2 targ v(clk_reg) val=$&high90 rise=2
meas tran reg_tf trig v(clk_reg) val=$&high90 fall=2 targ v(clk_reg) val=$&low10 fall=2

let d_row_r = (row_r - ck_r) * 1e12
let d_row_f = (row_f - ck_f) * 1e12
let d_sl_r  = (sl_r - ck_r) * 1e12
let d_sl_f  = (sl_f - ck_f) * 1e12
let d_reg_r = (reg_r - ck_r) * 1e12
let d_reg_f = (reg_f - ck_f) * 1e12
let d_pr_f  = (pr_f - ck_r) * 1e12
let d_pr_r  = (pr_r - ck_f) * 1e12
let d_pe_f  = (pe_f - ck_r) * 1e12
let d_pe_r  = (pe_r - ck_f) * 1e12

let skew_r = max(max(d_row_r, d_sl_r), d_reg_r) - min(min(d_row_r, d_sl_r), d_reg_r)
let skew_f = max(max(d_row_f, d_sl_f), d_reg_f) - min(min(d_row_f, d_sl_f), d_reg_f)
let skew = max(skew_r, skew_f)

* edge of the branch with the longest insertion delay, over both edges
let late_r = max(max(d_row_r, d_sl_r), d_reg_r)
let late_f = max(max(d_row_f, d_sl_f), d_reg_f)
let edge_r = row_tr
if d_sl_r = late_r
  let edge_r = sl_tr
end
if d_reg_r = late_r
  let edge_r = reg_tr
end
let edge_f = row_tf
if d_sl_f = late_f
  let edge_f = sl_tf
end
if d_reg_f = late_f
  let edge_f = reg_tf
end
let edge = max(edge_r, edge_f) * 1e12

* PCB_ROW falls after the register clock rises, by the hold stages
let hold = (pr_f - reg_r) * 1e12

* margin against the search lines, which sl_drv brings down from CLK_SL
let after_sl = (pr_f - sl_r) * 1e12

let insertion = max(late_r, late_f)

echo "row_rise_ps = $&d_row_r"
echo "row_fall_ps = $&d_row_f"
echo "sl_rise_ps = $&d_sl_r"
echo "sl_fall_ps = $&d_sl_f"
echo "reg_rise_ps = $&d_reg_r"
echo "reg_fall_ps = $&d_reg_f"
echo "pcb_row_fall_ps = $&d_pr_f"
echo "pcb_row_rise_ps = $&d_pr_r"
echo "pcb_err_fall_ps = $&d_pe_f"
echo "pcb_err_rise_ps = $&d_pe_r"
echo "insertion_ps = $&insertion"
echo "skew_ps = $&skew"
echo "edge_ps = $&edge"
echo "pcb_hold_ps = $&hold"
echo "pcb_after_sl_ps = $&after_sl"
.endc

.end
