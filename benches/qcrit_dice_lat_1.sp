critical charge of every storage node of dice_lat_1

* Models and cells come from signoff, the strike scripts from benches/strike:
*   signoff sim signoff/purlin.toml qcrit_dice_lat_1 --corner tt

.param stored=0
.param charge=100f
.param tau_rise=5p
.param tau_fall=50p
.param amplitude={charge/(tau_fall-tau_rise)}
* The bisection's runs settle for 5 ns, as those of strike_dice_lat_1.
.param strike_at=2.1n
.param settle=5n
.param push_dut0=0 push_dut1=0 push_dut2=0 push_dut3=0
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

xdut D GATE Q VPWR VGND dice_lat_1

* STRIKES
* Each source draws current out of its node into VGND, so push = 1 (toward VPWR)
* needs a negative current and push = -1 (toward VGND) a positive one.
idut0 xdut.n0 VGND exp(0 {-push_dut0*amplitude} {strike_at} {tau_rise} {strike_at} {tau_fall})
idut1 xdut.n1 VGND exp(0 {-push_dut1*amplitude} {strike_at} {tau_rise} {strike_at} {tau_fall})
idut2 xdut.n2 VGND exp(0 {-push_dut2*amplitude} {strike_at} {tau_rise} {strike_at} {tau_fall})
idut3 xdut.n3 VGND exp(0 {-push_dut3*amplitude} {strike_at} {tau_rise} {strike_at} {tau_fall})

.control
set num_threads=1
set rndseed=1
* ngspice folds a control line to lower case; setcs keeps the checkout path as written.
setcs scripts = "$ROOT/benches/strike"
let undecided = 0
let wrong_sense = 0
let charge_error = 0

* DICE
set prefix = ""
set tag = dut
set instance = xdut
set output = q
set nodes = ( 0 1 2 3 )
set nets = ( n0 n1 n2 n3 )
set inverted = ( 0 1 0 1 )

* CRITICAL CHARGE
* A flip at low charge would go unseen by a bisection that never flips, so a case that
* flips at the search limit is also struck on a fixed grid. The DICE decided within
* 1.14 ns of every grid strike at ss, so grid runs settle for 2.5 ns.
set grid = ( 1 2 5 10 20 50 100 200 500 )
set grid_settle = 2.5n
source $scripts/search.ctl

* SECOND SIMULATION
echo "undecided = $&undecided"
echo "wrong_sense = $&wrong_sense"
echo "charge_error_pct = $&charge_error"
.endc

.end
