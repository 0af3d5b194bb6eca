write of both values into dice_lat_1 by a short GATE pulse, from an ideal D and from sky130_fd_sc_hd__inv_1

* TIMING
* Each copy starts from the old value, set by nodesets with GATE low, so a
* driver that cannot write still gets a fair start. D moves to the new value at
* t_data, and GATE is high from t_pulse for a width between 50 % points. The
* committed Liberty gives GATE a min_pulse_width of 0.194 ns at tt (0.375 ns at
* ss), at 0.01 ns slew; the pulse here is 0.5 ns. Every edge has a 0.04 ns slew
* (20 % to 80 %).
.param ramp={0.04n/0.6}
.param load=1.5f
.param t_data=1n
.param t_pulse=2n
.param width=0.5n
.csparam check_at={t_pulse-0.1n}
.csparam stop_at={t_pulse+width+4.5n}

* SUPPLIES AND GATE
vpwr VPWR 0 {vdd}
vgnd VGND 0 0
vgate GATE VGND pwl(0 0 {t_pulse-ramp/2} 0 {t_pulse+ramp/2} {vdd} {t_pulse+width-ramp/2} {vdd} {t_pulse+width+ramp/2} 0)

* IDEAL D
* Copy xdut_ideal_V writes V over its complement.
vd_ideal_0 d_ideal_0 VGND pwl(0 {vdd} {t_data-ramp/2} {vdd} {t_data+ramp/2} 0)
vd_ideal_1 d_ideal_1 VGND pwl(0 0 {t_data-ramp/2} 0 {t_data+ramp/2} {vdd})
xdut_ideal_0 d_ideal_0 GATE q_ideal_0 VPWR VGND dice_lat_1
xdut_ideal_1 d_ideal_1 GATE q_ideal_1 VPWR VGND dice_lat_1
cq_ideal_0 q_ideal_0 VGND {load}
cq_ideal_1 q_ideal_1 VGND {load}

* D FROM INV_1
vin_inv_0 in_inv_0 VGND pwl(0 0 {t_data-ramp/2} 0 {t_data+ramp/2} {vdd})
vin_inv_1 in_inv_1 VGND pwl(0 {vdd} {t_data-ramp/2} {vdd} {t_data+ramp/2} 0)
xdrive_inv_0 in_inv_0 VGND VGND VPWR VPWR d_inv_0 sky130_fd_sc_hd__inv_1
xdrive_inv_1 in_inv_1 VGND VGND VPWR VPWR d_inv_1 sky130_fd_sc_hd__inv_1
xdut_inv_0 d_inv_0 GATE q_inv_0 VPWR VGND dice_lat_1
xdut_inv_1 d_inv_1 GATE q_inv_1 VPWR VGND dice_lat_1
cq_inv_0 q_inv_0 VGND {load}
cq_inv_1 q_inv_1 VGND {load}

* OLD VALUES
* n0, n2 and Q hold the value, n1 and n3 its complement.
.nodeset v(xdut_ideal_0.n0)={vdd} v(xdut_ideal_0.n1)=0 v(xdut_ideal_0.n2)={vdd} v(xdut_ideal_0.n3)=0 v(q_ideal_0)={vdd}
.nodeset v(xdut_ideal_1.n0)=0 v(xdut_ideal_1.n1)={vdd} v(xdut_ideal_1.n2)=0 v(xdut_ideal_1.n3)={vdd} v(q_ideal_1)=0
.nodeset v(xdut_inv_0.n0)={vdd} v(xdut_inv_0.n1)=0 v(xdut_inv_0.n2)={vdd} v(xdut_inv_0.n3)=0 v(q_inv_0)={vdd}
.nodeset v(xdut_inv_1.n0)=0 v(xdut_inv_1.n1)={vdd} v(xdut_inv_1.n2)=0 v(xdut_inv_1.n3)={vdd} v(q_inv_1)=0

.control
set num_threads=1

tran 2p $&stop_at 0 10p

* VERDICT
* A case is in error when Q or any of n0 to n3 ends more than 10 % of the
* supply away from the written value, or already stood away from the old
* value just before the pulse.
let last = length(time) - 1
let index = vector(length(time))
let before = vecmax((time lt check_at) * index)
let rail = v(vpwr)[last]
let tolerance = 0.1*rail
let write_errors = 0
let write_cases = 0
foreach driver ideal inv
  foreach value 0 1
    let level = $value*rail
    let end_off = abs(v(q_{$driver}_{$value})[last] - level) gt tolerance
    let start_off = abs(v(q_{$driver}_{$value})[before] - (rail - level)) gt tolerance
    foreach node n0 n2
      let end_off = end_off + (abs(v(xdut_{$driver}_{$value}.{$node})[last] - level) gt tolerance)
      let start_off = start_off + (abs(v(xdut_{$driver}_{$value}.{$node})[before] - (rail - level)) gt tolerance)
    end
    foreach node n1 n3
      let end_off = end_off + (abs(v(xdut_{$driver}_{$value}.{$node})[last] - (rail - level)) gt tolerance)
      let start_off = start_off + (abs(v(xdut_{$driver}_{$value}.{$node})[before] - level) gt tolerance)
    end
    let q_end = v(q_{$driver}_{$value})[last]
    echo "write $value from $driver: $&start_off nodes off the old value before the pulse, $&end_off off the new one at the end, Q ends at $&q_end V"
    let write_errors = write_errors + ((start_off + end_off) gt 0)
    let write_cases = write_cases + 1
  end
end

print write_errors write_cases
.endc

.end
