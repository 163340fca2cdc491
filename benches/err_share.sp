* err_share: eight matching rows on one error line after a parity failure, then a long low phase

* ------------------------------------------------------------------------------
* Supplies and lines
* ------------------------------------------------------------------------------

Vdd   vdd   0 {vdd}
Vss   vss   0 0
Vpcb  pcb   0 pwl(0 0 1n 0 1.05n {vdd})
Vmatch match 0 pwl(0 0 2n 0 2.1n {vdd})
Vpe   pe    0 0

* eight rows whose parity failed in the search before, so their inner nodes are low
X1 err match pe pcb vdd vss perr_gate
X2 err match pe pcb vdd vss perr_gate
X3 err match pe pcb vdd vss perr_gate
X4 err match pe pcb vdd vss perr_gate
X5 err match pe pcb vdd vss perr_gate
X6 err match pe pcb vdd vss perr_gate
X7 err match pe pcb vdd vss perr_gate
X8 err match pe pcb vdd vss perr_gate
.ic v(x1.ne)=0 v(x2.ne)=0 v(x3.ne)=0 v(x4.ne)=0 v(x5.ne)=0 v(x6.ne)=0 v(x7.ne)=0 v(x8.ne)=0

* error line: precharge, keeper and the merging NAND2's input
Xpre  err  pcb  vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
Xkn   errb err  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xkp   errb err  vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
Xkeep err  errb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1.0
Cnand err  0 2.4f
.ic v(err)={vdd}

* ------------------------------------------------------------------------------
* Measurements
* ------------------------------------------------------------------------------

.control
tran 5p 4n
meas tran err_min min v(err) from=2n to=4n
meas tran supply find v(vdd) at=3n
let err_share = err_min / supply
echo "err_share = $&err_share"
set share_text = "$&err_share"

* the same rows held in the low phase for 1 us
tran 1n 1u
meas tran err_held find v(err) at=1u
meas tran supply find v(vdd) at=1u
let held_share = err_held / supply
echo "held_share = $&held_share"
.endc
.end
