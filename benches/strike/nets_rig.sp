* Shared circuit of the strike_nets decks: dice_lat_1 written once, then holding while its
* nets are struck. The including deck adds one strike source per net, push_dut0 up, and
* clamps every net of the cell at the start of a run to ic_dutK (Q to ic_out).

.param stored=0
.param level=0
* With write = 1 GATE pulses once and the strike comes 0.97 ns after its fall, at written_at.
* With write = 0 GATE stays low and a run starts from the clamped state, which
* benches/strike/held.ctl takes from a write run at written_at.
.param write=1
.param charge=100f
.param tau_rise=5p
.param tau_fall=50p
.param amplitude={charge/(tau_fall-tau_rise)}
.param written_at=2.1n
.param strike_at={write > 0.5 ? written_at : 50p}
.param settle=5n
.csparam strike_at={strike_at}
.csparam written_at={written_at}
.csparam stop_at={strike_at+settle}
.csparam time_step=5p
.csparam gate_half=1.13n
.csparam supply={vdd}
* D comes through the output resistance of a small driver, so a strike can move it.
.param d_driver=5k

* SUPPLIES AND INPUTS
* GATE pulses once, as in strike_dice_lat_1. D holds the stored value while GATE is high
* and moves to level 0.27 ns after GATE has closed. A held start has D at level throughout.
.param d_start={write > 0.5 ? stored : level}
vpwr VPWR 0 {vdd}
vgnd VGND 0 0
vd dsource VGND pwl(0 {d_start*vdd} 1.4n {d_start*vdd} 1.42n {level*vdd})
rd dsource D {d_driver}
vgate GATE VGND pwl(0 0 0.1n 0 0.12n {write*vdd} 1.12n {write*vdd} 1.14n 0)

xdut D GATE Q VPWR VGND dice_lat_1
