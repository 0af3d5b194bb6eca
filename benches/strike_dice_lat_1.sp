strike on dice_lat_1 beside ref_lat_1, single-node strikes at ten times the reference's critical charge

* Models and cells come from signoff, the strike scripts from benches/strike:
*   signoff sim signoff/purlin.toml strike_dice_lat_1 --corner tt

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

xref D GATE QREF VPWR VGND ref_lat_1
xdut D GATE Q VPWR VGND dice_lat_1

* STRIKES
* Each source draws current out of its node into VGND, so push = 1 (toward VPWR)
* needs a negative current and push = -1 (toward VGND) a positive one.
iref0 xref.n0 VGND exp(0 {-push_ref0*amplitude} {strike_at} {tau_rise} {strike_at} {tau_fall})
iref1 xref.n1 VGND exp(0 {-push_ref1*amplitude} {strike_at} {tau_rise} {strike_at} {tau_fall})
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

* REFERENCE
set prefix = "ref_"
set tag = ref
set instance = xref
set output = qref
set nodes = ( 0 1 )
set nets = ( n0 n1 )
set inverted = ( 0 1 )
* Every case of the reference flips below 31.25 fC (the limit over 2^4) at tt and ss.
* Its least case is n0 with 1 stored at tt and ss, so 1 is searched first.
set least_only
set search_lead = 4
set search_first_stored = 1
source $scripts/search.ctl
unset least_only
unset search_lead
unset search_first_stored
let test_charge = 10*least
let test_charge_fc = test_charge/1f
echo "test_charge_fc = $&test_charge_fc"

* SINGLE NODES AT THE TEST CHARGE
set prefix = ""
set tag = dut
set instance = xdut
set output = q
set nodes = ( 0 1 2 3 )
set nets = ( n0 n1 n2 n3 )
set inverted = ( 0 1 0 1 )
source $scripts/single.ctl

* SENSITIVE PAIRS
* Entries 0 to 3 hold 0, entries 4 to 7 hold 1: the same-value pairs (0,2) and (1,3), then
* the forward pairs, node k at 0 pushed up with node k+1 at 1 pushed down.
compose pair_first values 0 1 0 2 0 1 1 3
compose pair_second values 2 3 1 3 2 3 2 0
let two_node_flips = 0
foreach entry 0 1 2 3 4 5 6 7
  let stored_now = floor($entry/4)
  let first = pair_first[$entry]
  let second = pair_second[$entry]
  set stored = "$&stored_now"
  set struck = ( "$&first" "$&second" )
  let strike_charge = test_charge
  source $scripts/run.ctl
  let two_node_flips = two_node_flips + $case_flipped
end
echo "two_node_flips = $&two_node_flips"

* SECOND SIMULATION
echo "undecided = $&undecided"
echo "wrong_sense = $&wrong_sense"
echo "charge_error_pct = $&charge_error"
.endc

.end
