* cell_write: write, reset and compare-stack figures of the storage cells

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------

Vdd  vdd  0 {vdd}
Vss  vss  0 0
Vml  ml   0 {vdd}

* ------------------------------------------------------------------------------
* Cells
* ------------------------------------------------------------------------------

* write 1: WL pulse with BL high and BLB low, cam_bit holding 0
Vwla wla  0 pulse(0 {vdd} 200p 20p 20p 2n 10n)
Xa   wla  vdd vss vss vss ml vss vdd vss cam_bit

* write margin: slow WL ramp, cam_bit holding 0
Vwlb wlb  0 pwl(0 0 2n 0 42n {vdd})
Xb   wlb  vdd vss vss vss ml vss vdd vss cam_bit

* one-miss stack on Q: stored 1, search 0, ML held at VDD
Xc   vss  vdd vdd vss vdd mlc vss vdd vss cam_bit
Vmlc mlc  0 {vdd}

* one-miss stack on QB of the parity cell: stored 0, search 1, PL held at VDD
Xd   vss  vdd vdd vdd vss pld vss vdd vss cam_pbit
Vpld pld  0 {vdd}

* reset: VRST pulse on a valid cell holding 1
Vrst rst  0 pulse(0 {vdd} 200p 20p 20p 2n 10n)
Xe   vss  vdd vdd vss vss ml rst vdd vss cam_vbit

.ic v(xa.q)=0 v(xa.qb)={vdd} v(xb.q)=0 v(xb.qb)={vdd} v(xc.q)={vdd} v(xc.qb)=0
.ic v(xd.q)=0 v(xd.qb)={vdd} v(xe.q)={vdd} v(xe.qb)=0

* ------------------------------------------------------------------------------
* Measurements
* ------------------------------------------------------------------------------

.control
tran 2p 44n
meas tran t_wl    when v(wla)={vdd/2} rise=1
meas tran t_write when v(xa.q)=v(xa.qb) rise=1
meas tran t_ramp  when v(xb.q)=v(xb.qb) rise=1
meas tran v_flip  find v(wlb) at=t_ramp
meas tran i_ml    find i(vmlc) at=1n
meas tran i_pl    find i(vpld) at=1n
meas tran t_vrst  when v(rst)={vdd/2} rise=1
meas tran t_clear when v(xe.q)=v(xe.qb) fall=1
let write_ps  = (t_write - t_wl) * 1e12
let reset_ps  = (t_clear - t_vrst) * 1e12
let stack_ua  = -i_ml * 1e6
let pstack_ua = -i_pl * 1e6
echo "write_ps = $&write_ps"
echo "wl_flip_v = $&v_flip"
echo "stack_ua = $&stack_ua"
echo "parity_stack_ua = $&pstack_ua"
echo "reset_ps = $&reset_ps"
.endc
.end
