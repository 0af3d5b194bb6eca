strike window of dice_lat_1 across the falling edge of GATE, at ten times the reference's critical charge
* Variant own_nets: dice_lat_1 with one data net per access device.
* Written by benches/variants/decks.tcl from benches/variants/strike_window.template.

* Models and cells come from signoff, the strike scripts from benches/strike:
*   signoff sim signoff/purlin.toml strike_window_dice_lat_1 --corner tt
*   signoff sim signoff/dice_lat_1_variants.toml strike_window_dice_lat_1 -D variant=own_nets --schematic

.param stored=0
.param charge=100f
.param tau_rise=5p
.param tau_fall=50p
.param amplitude={charge/(tau_fall-tau_rise)}
* The strike comes strike_delay after the 50 % point of GATE's fall. The reference is
* bisected with GATE falling at 1.12 ns and the strike at 2.1 ns, as in strike_dice_lat_1.
* With write = 0 GATE is high from the start and falls at held_fall, and a run starts from
* the clamped state that benches/strike/held.ctl takes from a write run at written_at,
* as far before the fall of the write run.
.param write=1
.param gate_fall=1.12n
.param held_fall=0.7n
.param fall_at={write > 0.5 ? gate_fall : held_fall}
.param written_at={gate_fall-held_fall}
.param strike_delay=0.97n
.param strike_at={fall_at+10p+strike_delay}
.param settle=5n
.param push_ref0=0 push_ref1=0
.param push_dut0=0 push_dut1=0 push_dut2=0 push_dut3=0 push_dut4=0 push_dut5=0 push_dut6=0 push_dut7=0 push_dut8=0
.csparam strike_at={strike_at}
.csparam stop_at={strike_at+settle}
.csparam written_at={written_at}
.csparam supply={vdd}
.csparam strike_lag={strike_delay}
.csparam time_step=5p

* SUPPLIES AND INPUTS
vpwr VPWR 0 {vdd}
vgnd VGND 0 0
vd D VGND {stored*vdd}
vgate GATE VGND pwl(0 {(1-write)*vdd} 0.1n {(1-write)*vdd} 0.12n {vdd} {fall_at} {vdd} {fall_at+20p} 0)

xref D GATE QREF VPWR VGND ref_lat_1
xdut D GATE Q VPWR VGND dice_lat_1

* START
* Every net of dice_lat_1, clamped at the start of each run by benches/strike/held.ctl.
.param ic_dut0=0 ic_dut1=0 ic_dut2=0 ic_dut3=0 ic_dut4=0 ic_dut5=0 ic_dut6=0 ic_dut7=0 ic_dut8=0 ic_out=0
.ic v(xdut.n0)={ic_dut0} v(xdut.n1)={ic_dut1} v(xdut.n2)={ic_dut2} v(xdut.n3)={ic_dut3} v(xdut.db1)={ic_dut4} v(xdut.db3)={ic_dut5} v(xdut.d0)={ic_dut6} v(xdut.d2)={ic_dut7} v(xdut.de)={ic_dut8} v(q)={ic_out}

* STRIKES
* Each source draws current out of its node into VGND, so push = 1 (toward VPWR)
* needs a negative current and push = -1 (toward VGND) a positive one. Every net is pushed
* toward the rail it does not hold.
iref0 xref.n0 VGND exp(0 {-push_ref0*amplitude} {strike_at} {tau_rise} {strike_at} {tau_fall})
iref1 xref.n1 VGND exp(0 {-push_ref1*amplitude} {strike_at} {tau_rise} {strike_at} {tau_fall})
idut0 xdut.n0 VGND exp(0 {-push_dut0*amplitude} {strike_at} {tau_rise} {strike_at} {tau_fall})
idut1 xdut.n1 VGND exp(0 {-push_dut1*amplitude} {strike_at} {tau_rise} {strike_at} {tau_fall})
idut2 xdut.n2 VGND exp(0 {-push_dut2*amplitude} {strike_at} {tau_rise} {strike_at} {tau_fall})
idut3 xdut.n3 VGND exp(0 {-push_dut3*amplitude} {strike_at} {tau_rise} {strike_at} {tau_fall})
idut4 xdut.db1 VGND exp(0 {-push_dut4*amplitude} {strike_at} {tau_rise} {strike_at} {tau_fall})
idut5 xdut.db3 VGND exp(0 {-push_dut5*amplitude} {strike_at} {tau_rise} {strike_at} {tau_fall})
idut6 xdut.d0 VGND exp(0 {-push_dut6*amplitude} {strike_at} {tau_rise} {strike_at} {tau_fall})
idut7 xdut.d2 VGND exp(0 {-push_dut7*amplitude} {strike_at} {tau_rise} {strike_at} {tau_fall})
idut8 xdut.de VGND exp(0 {-push_dut8*amplitude} {strike_at} {tau_rise} {strike_at} {tau_fall})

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

* WINDOW
* The write run of held.ctl keeps GATE high until 3 ns, so the write and Q have settled
* (Q within 1.6 ns of GATE rising at ss) when the state is taken at 2.3 ns. Every window
* run starts from that state and GATE falls at 0.7 ns.
* In a scan of the first dice_lat_1 at 10 ps steps the cell upset from 0.46 ns to 0.04 ns
* before the 50 % point of the fall, at tt and ss, and held from there to 0.3 ns after it.
* The grid runs from -575 ps to +75 ps, about 0.1 ns past either end of that span, and is
* struck every 100 ps first, so a window of 100 ps or more is found whole.
alterparam gate_fall = 3n
* The DICE decided within 1.14 ns of every grid strike of the critical-charge search at
* ss, so window runs settle for 2.5 ns as those do; one still undecided then widens the
* window. At 1.5 ns the window at ss came out 325 ps wide, all of it runs left undecided.
alterparam settle = 2.5n
set tag = dut
set instance = xdut
set output = q
set nodes = ( 0 1 2 3 4 5 6 7 8 )
set nets = ( n0 n1 n2 n3 db1 db3 d0 d2 de )
set probes = ( xdut.n0 xdut.n1 xdut.n2 xdut.n3 xdut.db1 xdut.db3 xdut.d0 xdut.d2 xdut.de )
set strike_by_alter
set inverted = ( 0 1 0 1 1 1 0 0 1 )
let window_from = -575p
let window_step = 25p
let window_points = 27
let window_coarse = 4
source $scripts/window.ctl

* SECOND SIMULATION
echo "undecided = $&undecided"
echo "wrong_sense = $&wrong_sense"
echo "charge_error_pct = $&charge_error"
.endc

.end
