* par_gen: parity delay from SD and SRCH, set-up time and a 256-word check

* ------------------------------------------------------------------------------
* Sources and load
* ------------------------------------------------------------------------------

* Ideal inputs with 40 ps edges. SRCH toggles with WD of the other parity,
* then each SD bit rises and falls in turn, then SD counts through all 256
* words at one word per 2 ns with SRCH high. Each SD pin is the sum of its
* toggle source and its count source. The load is the sizing's at ss
* (jonmatchsizer.sizing.par_gen.load), held at every corner.
.param edge    = 40e-12
.param c_load  = 9.2f
.param word    = 2e-9
.param sweep   = 21e-9

.csparam half   = {vdd / 2}
.csparam stop   = {sweep + 256 * word}
.csparam budget = 50

Vdd   vdd   0 {vdd}
Vss   vss   0 0
Vsrch srch  0 pwl(0 0 1n 0 {1n + edge} {vdd} 2n {vdd} {2n + edge} 0 3n 0 {3n + edge} {vdd})
Vt0   sd0  n0 pwl(0 0 4n 0 {4n + edge} {vdd} 5n {vdd} {5n + edge} 0)
Vc0   n0   0 pulse(0 {vdd} {sweep + 1 * word} {edge} {edge} {1 * word - edge} {2 * word})
Vt1   sd1  n1 pwl(0 0 6n 0 {6n + edge} {vdd} 7n {vdd} {7n + edge} 0)
Vc1   n1   0 pulse(0 {vdd} {sweep + 2 * word} {edge} {edge} {2 * word - edge} {4 * word})
Vt2   sd2  n2 pwl(0 0 8n 0 {8n + edge} {vdd} 9n {vdd} {9n + edge} 0)
Vc2   n2   0 pulse(0 {vdd} {sweep + 4 * word} {edge} {edge} {4 * word - edge} {8 * word})
Vt3   sd3  n3 pwl(0 0 10n 0 {10n + edge} {vdd} 11n {vdd} {11n + edge} 0)
Vc3   n3   0 pulse(0 {vdd} {sweep + 8 * word} {edge} {edge} {8 * word - edge} {16 * word})
Vt4   sd4  n4 pwl(0 0 12n 0 {12n + edge} {vdd} 13n {vdd} {13n + edge} 0)
Vc4   n4   0 pulse(0 {vdd} {sweep + 16 * word} {edge} {edge} {16 * word - edge} {32 * word})
Vt5   sd5  n5 pwl(0 0 14n 0 {14n + edge} {vdd} 15n {vdd} {15n + edge} 0)
Vc5   n5   0 pulse(0 {vdd} {sweep + 32 * word} {edge} {edge} {32 * word - edge} {64 * word})
Vt6   sd6  n6 pwl(0 0 16n 0 {16n + edge} {vdd} 17n {vdd} {17n + edge} 0)
Vc6   n6   0 pulse(0 {vdd} {sweep + 64 * word} {edge} {edge} {64 * word - edge} {128 * word})
Vt7   sd7  n7 pwl(0 0 18n 0 {18n + edge} {vdd} 19n {vdd} {19n + edge} 0)
Vc7   n7   0 pulse(0 {vdd} {sweep + 128 * word} {edge} {edge} {128 * word - edge} {256 * word})
Vw0   wd0   0 {vdd}
Vw1   wd1   0 0
Vw2   wd2   0 0
Vw3   wd3   0 0
Vw4   wd4   0 0
Vw5   wd5   0 0
Vw6   wd6   0 0
Vw7   wd7   0 0

Xpar  sd0 sd1 sd2 sd3 sd4 sd5 sd6 sd7 wd0 wd1 wd2 wd3 wd4 wd5 wd6 wd7 srch p vdd vss par_gen
Cload p 0 {c_load}

* ------------------------------------------------------------------------------
* Measures
* ------------------------------------------------------------------------------

* P rises with SRCH, falls as SRCH falls and rises again. Each SD bit then
* flips it twice, P falling as the bit rises.
.control
tran 10p $&stop 0 20p

meas tran srch_r trig v(srch) val=$&half rise=1 targ v(p) val=$&half rise=1
meas tran srch_f trig v(srch) val=$&half fall=1 targ v(p) val=$&half fall=1
let srch = max(srch_r, srch_f) * 1e12
let parity = 0
meas tran r0 trig v(sd0) val=$&half rise=1 targ v(p) val=$&half fall=2
meas tran f0 trig v(sd0) val=$&half fall=1 targ v(p) val=$&half rise=3
let parity = max(parity, max(r0, f0) * 1e12)
meas tran r1 trig v(sd1) val=$&half rise=1 targ v(p) val=$&half fall=3
meas tran f1 trig v(sd1) val=$&half fall=1 targ v(p) val=$&half rise=4
let parity = max(parity, max(r1, f1) * 1e12)
meas tran r2 trig v(sd2) val=$&half rise=1 targ v(p) val=$&half fall=4
meas tran f2 trig v(sd2) val=$&half fall=1 targ v(p) val=$&half rise=5
let parity = max(parity, max(r2, f2) * 1e12)
meas tran r3 trig v(sd3) val=$&half rise=1 targ v(p) val=$&half fall=5
meas tran f3 trig v(sd3) val=$&half fall=1 targ v(p) val=$&half rise=6
let parity = max(parity, max(r3, f3) * 1e12)
meas tran r4 trig v(sd4) val=$&half rise=1 targ v(p) val=$&half fall=6
meas tran f4 trig v(sd4) val=$&half fall=1 targ v(p) val=$&half rise=7
let parity = max(parity, max(r4, f4) * 1e12)
meas tran r5 trig v(sd5) val=$&half rise=1 targ v(p) val=$&half fall=7
meas tran f5 trig v(sd5) val=$&half fall=1 targ v(p) val=$&half rise=8
let parity = max(parity, max(r5, f5) * 1e12)
meas tran r6 trig v(sd6) val=$&half rise=1 targ v(p) val=$&half fall=8
meas tran f6 trig v(sd6) val=$&half fall=1 targ v(p) val=$&half rise=9
let parity = max(parity, max(r6, f6) * 1e12)
meas tran r7 trig v(sd7) val=$&half rise=1 targ v(p) val=$&half fall=9
meas tran f7 trig v(sd7) val=$&half fall=1 targ v(p) val=$&half rise=10
let parity = max(parity, max(r7, f7) * 1e12)
let setup = max(parity, srch) + budget

wrdata parity.txt v(p) v(sd0) v(sd1) v(sd2) v(sd3) v(sd4) v(sd5) v(sd6) v(sd7)

echo "parity_ps = $&parity"
echo "srch_ps = $&srch"
echo "setup_ps = $&setup"
.endc

.end
