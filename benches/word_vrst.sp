* word_vrst: a cleared word whose valid bit is upset fails its parity

* ------------------------------------------------------------------------------
* Supplies and lines
* ------------------------------------------------------------------------------

Vdd   vdd  0 {vdd}
Vss   vss  0 0
Vwl   wl   0 0
Vclk  clk  0 pwl(0 {vdd} 4n {vdd} 4.05n 0)
Vpcb  pcb  0 pwl(0 0 4n 0 4.05n {vdd})
Vrst  vrst 0 pwl(0 0 0.5n 0 0.55n {vdd} 1.5n {vdd} 1.55n 0)
Vse   se   0 pwl(0 0 5.5n 0 5.55n {vdd})

* search for data 00000000 with valid 1: search parity 1
Vsl   sl   0 0
Vslb  slb  0 pwl(0 0 4.4n 0 4.45n {vdd})
Vslv  slv  0 pwl(0 0 4.4n 0 4.45n {vdd})
Vslp  slp  0 pwl(0 0 4.4n 0 4.45n {vdd})
Vzero zero 0 0

Xrow wl vrst pcb se clk err match matchh pe
+ vdd vdd sl slb vdd vdd sl slb vdd vdd sl slb vdd vdd sl slb
+ vdd vdd sl slb vdd vdd sl slb vdd vdd sl slb vdd vdd sl slb
+ vdd vdd slv zero vdd vdd slp zero vdd vss cam_word
Verr  err  0 {vdd}

* written word: data 0, valid 1, parity 1; VRST must clear all ten cells
.ic v(xrow.xv.q)={vdd} v(xrow.xv.qb)=0 v(xrow.xp.q)={vdd} v(xrow.xp.qb)=0

* upset of the cleared valid bit at 2.5 ns
Iup   0 xrow.xv.q pulse(0 1m 2.5n 20p 20p 100p 10n)

* ------------------------------------------------------------------------------
* Measurements
* ------------------------------------------------------------------------------

.control
tran 5p 6.5n
meas tran parity_cleared find v(xrow.xp.q) at=2n
meas tran valid_upset find v(xrow.xv.q) at=3.5n
meas tran pe_after find v(pe) at=6.3n
meas tran match_after find v(match) at=6.3n
meas tran supply find v(vdd) at=6.3n
let parity_left = parity_cleared / supply
let pe_share = pe_after / supply
let match_share = match_after / supply
echo "parity_left = $&parity_left"
echo "pe_share = $&pe_share"
echo "match_share = $&match_share"
.endc
.end
