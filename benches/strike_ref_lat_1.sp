strike on ref_lat_1, critical charge of each storage node and stored value

* Models and cells come from signoff, the strike scripts from benches/strike:
*   signoff sim signoff/purlin.toml strike_ref_lat_1 --corner tt

.param stored=0
.param charge=100f
.param tau_rise=5p
.param tau_fall=50p
.param amplitude={charge/(tau_fall-tau_rise)}
* Near its critical charge the reference latch takes up to 2.2 ns to decide at ss, and
* 0.5 ns more for each e-fold closer, so the settle is more than twice that.
.param strike_at=2.1n
.param settle=5n
.param push_ref0=0 push_ref1=0
.csparam strike_at={strike_at}
.csparam stop_at={strike_at+settle}
* A 5 ps step integrates the pulse within 0.4 % of the named charge.
.csparam time_step=5p

* SUPPLIES AND INPUTS
vpwr VPWR 0 {vdd}
vgnd VGND 0 0
vd D VGND {stored*vdd}
* GATE pulses once, so a long settle never writes the cell again. The pulse is longer
* than dice_lat_1's least GATE width at ss, and its Q has risen within 1.6 ns of GATE
* rising at ss, so the strike comes 0.97 ns after the 50 % point of GATE's fall.
vgate GATE VGND pwl(0 0 0.1n 0 0.12n {vdd} 1.12n {vdd} 1.14n 0)

xref D GATE Q VPWR VGND ref_lat_1

* STRIKES
* Each source draws current out of its node into VGND, so push = 1 (toward VPWR)
* needs a negative current and push = -1 (toward VGND) a positive one.
iref0 xref.n0 VGND exp(0 {-push_ref0*amplitude} {strike_at} {tau_rise} {strike_at} {tau_fall})
iref1 xref.n1 VGND exp(0 {-push_ref1*amplitude} {strike_at} {tau_rise} {strike_at} {tau_fall})

.control
set num_threads=1
set rndseed=1
* ngspice folds a control line to lower case; setcs keeps the checkout path as written.
setcs scripts = "$ROOT/benches/strike"
let undecided = 0
let wrong_sense = 0
let charge_error = 0

* CRITICAL CHARGE
set prefix = ""
set tag = ref
set instance = xref
set output = q
set nodes = ( 0 1 )
set nets = ( n0 n1 )
set inverted = ( 0 1 )
* Every case of the reference flips below 31.25 fC (the limit over 2^4) at tt and ss.
set search_lead = 4
source $scripts/search.ctl

* SECOND SIMULATION
echo "undecided = $&undecided"
echo "wrong_sense = $&wrong_sense"
echo "charge_error_pct = $&charge_error"
.endc

.end
