* Shared circuit of the strike_nets decks: dice_lat_1 written once, then holding while its
* nets are struck. The including deck adds one strike source per net, push_dut0 up.

.param stored=0
.param level=0
.param charge=100f
.param tau_rise=5p
.param tau_fall=50p
.param amplitude={charge/(tau_fall-tau_rise)}
.param strike_at=2.1n
.param settle=5n
.csparam strike_at={strike_at}
.csparam stop_at={strike_at+settle}
.csparam time_step=5p
.csparam gate_half=1.13n
* D comes through the output resistance of a small driver, so a strike can move it.
.param d_driver=5k

* SUPPLIES AND INPUTS
* GATE pulses once, as in strike_dice_lat_1. D holds the stored value while GATE is high
* and moves to level 0.27 ns after GATE has closed.
vpwr VPWR 0 {vdd}
vgnd VGND 0 0
vd dsource VGND pwl(0 {stored*vdd} 1.4n {stored*vdd} 1.42n {level*vdd})
rd dsource D {d_driver}
vgate GATE VGND pwl(0 0 0.1n 0 0.12n {vdd} 1.12n {vdd} 1.14n 0)

xdut D GATE Q VPWR VGND dice_lat_1
