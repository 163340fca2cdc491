* cell_hold: cam_bit hold butterfly from its two half cells

* ------------------------------------------------------------------------------
* Supplies and lines
* ------------------------------------------------------------------------------

Vdd  vdd  0 {vdd}
Vss  vss  0 0

* hold: WL low, bitlines and ML precharged, search lines low
Xa   vss  vdd vdd vss vss vdd vss vdd vss cam_bit
Xb   vss  vdd vdd vss vss vdd vss vdd vss cam_bit

* each half cell driven at its input node, the loop opened by the forcing source
Vsweep sweep 0 0
Eqa  xa.q  0 vol='v(sweep) * vdd'
Eqb  xb.qb 0 vol='v(sweep) * vdd'


* ------------------------------------------------------------------------------
* Measurements
* ------------------------------------------------------------------------------

.control
dc vsweep 0 1 0.005
wrdata hold.txt v(xa.q) v(xa.qb) v(xb.qb) v(xb.q)
.endc
.end
