strike on every net of dice_lat_1 while the latch holds
* Variant own_nets_c: dice_lat_1 with one data net per access device, Q from a C-element of n1 and n3.
* Written by benches/variants/decks.tcl from benches/variants/strike_nets.template.

* signoff sim signoff/dice_lat_1_variants.toml strike_nets_dice_lat_1 -D variant=own_nets_c --schematic
.include ../../strike/nets_rig.sp
.param push_dut0=0 push_dut1=0 push_dut2=0 push_dut3=0 push_dut4=0 push_dut5=0 push_dut6=0 push_dut7=0 push_dut8=0 push_dut9=0 push_dut10=0 push_dut11=0

* START
* Every net of the cell, clamped at the start of each run by benches/strike/held.ctl.
.param ic_dut0=0 ic_dut1=0 ic_dut2=0 ic_dut3=0 ic_dut4=0 ic_dut5=0 ic_dut6=0 ic_dut7=0 ic_dut8=0 ic_dut9=0 ic_dut10=0 ic_dut11=0 ic_out=0
.ic v(xdut.n0)={ic_dut0} v(xdut.n1)={ic_dut1} v(xdut.n2)={ic_dut2} v(xdut.n3)={ic_dut3} v(xdut.db1)={ic_dut4} v(xdut.db3)={ic_dut5} v(xdut.d0)={ic_dut6} v(xdut.d2)={ic_dut7} v(xdut.de)={ic_dut8} v(xdut.qp)={ic_dut9} v(xdut.qn)={ic_dut10} v(d)={ic_dut11} v(q)={ic_out}

* STRIKES
* Each source draws current out of its net into VGND, so push = 1 (toward VPWR) needs a
* negative current and push = -1 (toward VGND) a positive one.
idut0 xdut.n0 VGND exp(0 {-push_dut0*amplitude} {strike_at} {tau_rise} {strike_at} {tau_fall})
idut1 xdut.n1 VGND exp(0 {-push_dut1*amplitude} {strike_at} {tau_rise} {strike_at} {tau_fall})
idut2 xdut.n2 VGND exp(0 {-push_dut2*amplitude} {strike_at} {tau_rise} {strike_at} {tau_fall})
idut3 xdut.n3 VGND exp(0 {-push_dut3*amplitude} {strike_at} {tau_rise} {strike_at} {tau_fall})
idut4 xdut.db1 VGND exp(0 {-push_dut4*amplitude} {strike_at} {tau_rise} {strike_at} {tau_fall})
idut5 xdut.db3 VGND exp(0 {-push_dut5*amplitude} {strike_at} {tau_rise} {strike_at} {tau_fall})
idut6 xdut.d0 VGND exp(0 {-push_dut6*amplitude} {strike_at} {tau_rise} {strike_at} {tau_fall})
idut7 xdut.d2 VGND exp(0 {-push_dut7*amplitude} {strike_at} {tau_rise} {strike_at} {tau_fall})
idut8 xdut.de VGND exp(0 {-push_dut8*amplitude} {strike_at} {tau_rise} {strike_at} {tau_fall})
idut9 xdut.qp VGND exp(0 {-push_dut9*amplitude} {strike_at} {tau_rise} {strike_at} {tau_fall})
idut10 xdut.qn VGND exp(0 {-push_dut10*amplitude} {strike_at} {tau_rise} {strike_at} {tau_fall})
idut11 d VGND exp(0 {-push_dut11*amplitude} {strike_at} {tau_rise} {strike_at} {tau_fall})

.control
set num_threads=1
set rndseed=1
* ngspice folds a control line to lower case; setcs keeps the checkout path as written.
setcs scripts = "$ROOT/benches/strike"
let undecided = 0
let wrong_sense = 0
let charge_error = 0

* EVERY NET
set prefix = ""
set tag = dut
set instance = xdut
set output = q
set nodes = ( 0 1 2 3 4 5 6 7 8 9 10 11 )
set nets = ( n0 n1 n2 n3 db1 db3 d0 d2 de qp qn d )
set probes = ( xdut.n0 xdut.n1 xdut.n2 xdut.n3 xdut.db1 xdut.db3 xdut.d0 xdut.d2 xdut.de xdut.qp xdut.qn d )
set inverted = ( 0 1 0 1 1 1 0 0 1 0 0 0 )
set checked = ( 0 1 2 3 )
set can_rise = ( 1 1 1 1 1 1 1 1 1 1 0 1 )
set can_sink = ( 1 1 1 1 1 1 1 1 1 0 1 1 )
set falls = ( 50 200 )
set grid = ( 1 2 5 10 20 50 100 200 500 1000 2000 )
set grid_settle = 2.5n
set nets_halvings = 6
set strike_by_alter
source $scripts/nets.ctl

* FIXED CASES
* tests/cases/strike_nets/fixed_cases.txt, one run for each net that stands in for the
* case's net in this variant.
set fixed_names = ( db_high_tt db_high_tt db_high_ss db_high_ss db_low_tt db_low_tt db_low_ss db_low_ss d_low_tt d_low_ss n1_low_d0 n1_low_d1 draw_418_early draw_418_early draw_418_late draw_418_late draw_1660_early draw_1660_early draw_1660_late draw_1660_late draw_1976_early draw_1976_early draw_1976_late draw_1976_late )
set fixed_entries = ( 4 5 4 5 4 5 4 5 11 11 1 1 4 5 4 5 4 5 4 5 4 5 4 5 )
set fixed_stored = ( 0 0 0 0 0 0 0 0 1 1 1 1 0 0 0 0 0 0 0 0 0 0 0 0 )
set fixed_levels = ( 0 0 0 0 1 1 1 1 0 0 0 1 0 0 0 0 0 0 0 0 0 0 0 0 )
set fixed_pushes = ( -1 -1 -1 -1 -1 -1 -1 -1 -1 -1 -1 -1 -1 -1 -1 -1 -1 -1 -1 -1 -1 -1 -1 -1 )
set fixed_charges = ( 220 220 730 730 480 480 1050 1050 520 1050 297 297 418 418 418 418 1660 1660 1660 1660 1976 1976 1976 1976 )
set fixed_delays = ( 1700 1700 1700 1700 1700 1700 1700 1700 1700 1700 1700 1700 300 300 2400 2400 300 300 2400 2400 300 300 2400 2400 )
source $scripts/fixed.ctl

* SECOND SIMULATION
echo "undecided = $&undecided"
echo "wrong_sense = $&wrong_sense"
echo "charge_error_pct = $&charge_error"
.endc

.end
