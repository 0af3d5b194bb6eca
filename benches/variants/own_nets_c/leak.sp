hold leakage of dice_lat_1 beside sky130_fd_sc_hd__dlxtp_1, every hold state
* Variant own_nets_c: dice_lat_1 with one data net per access device, Q from a C-element of n1 and n3.
* Written by benches/variants/decks.tcl from benches/variants/leak.template.

* STATES
* One copy of each cell per hold state. Copy dX_qY holds Y with D at X. The
* pwl writes the state while GATE is high and then moves D to its hold level.
* The operating point sees the dc values.
.param t_gate=3n t_data=6n t_edge=67p

* The nodeset defaults select the opposite stored value. The control section
* replaces them with the transient's final values, so a nodeset that is not
* replaced reads back as an error.
.param ns_dut_d0_q0_n0={vdd} ns_dut_d0_q0_n1=0 ns_dut_d0_q0_n2={vdd} ns_dut_d0_q0_n3=0 ns_dut_d0_q0_d0=0 ns_dut_d0_q0_db1=0 ns_dut_d0_q0_d2=0 ns_dut_d0_q0_db3=0 ns_dut_d0_q0_de=0 ns_dut_d0_q0_qp=0 ns_dut_d0_q0_qn=0 ns_dut_d0_q0_q={vdd}
.param ns_dut_d0_q1_n0=0 ns_dut_d0_q1_n1={vdd} ns_dut_d0_q1_n2=0 ns_dut_d0_q1_n3={vdd} ns_dut_d0_q1_d0=0 ns_dut_d0_q1_db1=0 ns_dut_d0_q1_d2=0 ns_dut_d0_q1_db3=0 ns_dut_d0_q1_de=0 ns_dut_d0_q1_qp=0 ns_dut_d0_q1_qn=0 ns_dut_d0_q1_q=0
.param ns_dut_d1_q0_n0={vdd} ns_dut_d1_q0_n1=0 ns_dut_d1_q0_n2={vdd} ns_dut_d1_q0_n3=0 ns_dut_d1_q0_d0=0 ns_dut_d1_q0_db1=0 ns_dut_d1_q0_d2=0 ns_dut_d1_q0_db3=0 ns_dut_d1_q0_de=0 ns_dut_d1_q0_qp=0 ns_dut_d1_q0_qn=0 ns_dut_d1_q0_q={vdd}
.param ns_dut_d1_q1_n0=0 ns_dut_d1_q1_n1={vdd} ns_dut_d1_q1_n2=0 ns_dut_d1_q1_n3={vdd} ns_dut_d1_q1_d0=0 ns_dut_d1_q1_db1=0 ns_dut_d1_q1_d2=0 ns_dut_d1_q1_db3=0 ns_dut_d1_q1_de=0 ns_dut_d1_q1_qp=0 ns_dut_d1_q1_qn=0 ns_dut_d1_q1_q=0

.param ns_kit_d0_q0_a_27_47={vdd} ns_kit_d0_q0_a_193_47=0 ns_kit_d0_q0_a_299_47={vdd} ns_kit_d0_q0_a_465_47=0 ns_kit_d0_q0_a_465_369=0
+ ns_kit_d0_q0_a_560_47={vdd} ns_kit_d0_q0_a_644_413=0 ns_kit_d0_q0_a_659_47=0 ns_kit_d0_q0_a_713_21=0 ns_kit_d0_q0_q={vdd}
.param ns_kit_d0_q1_a_27_47={vdd} ns_kit_d0_q1_a_193_47=0 ns_kit_d0_q1_a_299_47={vdd} ns_kit_d0_q1_a_465_47=0 ns_kit_d0_q1_a_465_369=0
+ ns_kit_d0_q1_a_560_47=0 ns_kit_d0_q1_a_644_413=0 ns_kit_d0_q1_a_659_47=0 ns_kit_d0_q1_a_713_21={vdd} ns_kit_d0_q1_q=0
.param ns_kit_d1_q0_a_27_47={vdd} ns_kit_d1_q0_a_193_47=0 ns_kit_d1_q0_a_299_47=0 ns_kit_d1_q0_a_465_47=0 ns_kit_d1_q0_a_465_369=0
+ ns_kit_d1_q0_a_560_47={vdd} ns_kit_d1_q0_a_644_413=0 ns_kit_d1_q0_a_659_47=0 ns_kit_d1_q0_a_713_21=0 ns_kit_d1_q0_q={vdd}
.param ns_kit_d1_q1_a_27_47={vdd} ns_kit_d1_q1_a_193_47=0 ns_kit_d1_q1_a_299_47=0 ns_kit_d1_q1_a_465_47=0 ns_kit_d1_q1_a_465_369=0
+ ns_kit_d1_q1_a_560_47=0 ns_kit_d1_q1_a_644_413=0 ns_kit_d1_q1_a_659_47=0 ns_kit_d1_q1_a_713_21={vdd} ns_kit_d1_q1_q=0

* DICE_LAT_1
vvpwr_dut_d0_q0 vpwr_dut_d0_q0 0 {vdd}
vvgnd_dut_d0_q0 vgnd_dut_d0_q0 0 0
vd_dut_d0_q0 d_dut_d0_q0 0 dc 0
vgate_dut_d0_q0 gate_dut_d0_q0 0 dc 0 pwl(0 {vdd} {t_gate} {vdd} {t_gate+t_edge} 0)
xdut_d0_q0 d_dut_d0_q0 gate_dut_d0_q0 q_dut_d0_q0 vpwr_dut_d0_q0 vgnd_dut_d0_q0 dice_lat_1

vvpwr_dut_d0_q1 vpwr_dut_d0_q1 0 {vdd}
vvgnd_dut_d0_q1 vgnd_dut_d0_q1 0 0
vd_dut_d0_q1 d_dut_d0_q1 0 dc 0 pwl(0 {vdd} {t_data} {vdd} {t_data+t_edge} 0)
vgate_dut_d0_q1 gate_dut_d0_q1 0 dc 0 pwl(0 {vdd} {t_gate} {vdd} {t_gate+t_edge} 0)
xdut_d0_q1 d_dut_d0_q1 gate_dut_d0_q1 q_dut_d0_q1 vpwr_dut_d0_q1 vgnd_dut_d0_q1 dice_lat_1

vvpwr_dut_d1_q0 vpwr_dut_d1_q0 0 {vdd}
vvgnd_dut_d1_q0 vgnd_dut_d1_q0 0 0
vd_dut_d1_q0 d_dut_d1_q0 0 dc {vdd} pwl(0 0 {t_data} 0 {t_data+t_edge} {vdd})
vgate_dut_d1_q0 gate_dut_d1_q0 0 dc 0 pwl(0 {vdd} {t_gate} {vdd} {t_gate+t_edge} 0)
xdut_d1_q0 d_dut_d1_q0 gate_dut_d1_q0 q_dut_d1_q0 vpwr_dut_d1_q0 vgnd_dut_d1_q0 dice_lat_1

vvpwr_dut_d1_q1 vpwr_dut_d1_q1 0 {vdd}
vvgnd_dut_d1_q1 vgnd_dut_d1_q1 0 0
vd_dut_d1_q1 d_dut_d1_q1 0 dc {vdd}
vgate_dut_d1_q1 gate_dut_d1_q1 0 dc 0 pwl(0 {vdd} {t_gate} {vdd} {t_gate+t_edge} 0)
xdut_d1_q1 d_dut_d1_q1 gate_dut_d1_q1 q_dut_d1_q1 vpwr_dut_d1_q1 vgnd_dut_d1_q1 dice_lat_1

.nodeset v(xdut_d0_q0.n0)={ns_dut_d0_q0_n0} v(xdut_d0_q0.n1)={ns_dut_d0_q0_n1} v(xdut_d0_q0.n2)={ns_dut_d0_q0_n2} v(xdut_d0_q0.n3)={ns_dut_d0_q0_n3} v(xdut_d0_q0.d0)={ns_dut_d0_q0_d0} v(xdut_d0_q0.db1)={ns_dut_d0_q0_db1} v(xdut_d0_q0.d2)={ns_dut_d0_q0_d2} v(xdut_d0_q0.db3)={ns_dut_d0_q0_db3} v(xdut_d0_q0.de)={ns_dut_d0_q0_de} v(xdut_d0_q0.qp)={ns_dut_d0_q0_qp} v(xdut_d0_q0.qn)={ns_dut_d0_q0_qn} v(q_dut_d0_q0)={ns_dut_d0_q0_q}
.nodeset v(xdut_d0_q1.n0)={ns_dut_d0_q1_n0} v(xdut_d0_q1.n1)={ns_dut_d0_q1_n1} v(xdut_d0_q1.n2)={ns_dut_d0_q1_n2} v(xdut_d0_q1.n3)={ns_dut_d0_q1_n3} v(xdut_d0_q1.d0)={ns_dut_d0_q1_d0} v(xdut_d0_q1.db1)={ns_dut_d0_q1_db1} v(xdut_d0_q1.d2)={ns_dut_d0_q1_d2} v(xdut_d0_q1.db3)={ns_dut_d0_q1_db3} v(xdut_d0_q1.de)={ns_dut_d0_q1_de} v(xdut_d0_q1.qp)={ns_dut_d0_q1_qp} v(xdut_d0_q1.qn)={ns_dut_d0_q1_qn} v(q_dut_d0_q1)={ns_dut_d0_q1_q}
.nodeset v(xdut_d1_q0.n0)={ns_dut_d1_q0_n0} v(xdut_d1_q0.n1)={ns_dut_d1_q0_n1} v(xdut_d1_q0.n2)={ns_dut_d1_q0_n2} v(xdut_d1_q0.n3)={ns_dut_d1_q0_n3} v(xdut_d1_q0.d0)={ns_dut_d1_q0_d0} v(xdut_d1_q0.db1)={ns_dut_d1_q0_db1} v(xdut_d1_q0.d2)={ns_dut_d1_q0_d2} v(xdut_d1_q0.db3)={ns_dut_d1_q0_db3} v(xdut_d1_q0.de)={ns_dut_d1_q0_de} v(xdut_d1_q0.qp)={ns_dut_d1_q0_qp} v(xdut_d1_q0.qn)={ns_dut_d1_q0_qn} v(q_dut_d1_q0)={ns_dut_d1_q0_q}
.nodeset v(xdut_d1_q1.n0)={ns_dut_d1_q1_n0} v(xdut_d1_q1.n1)={ns_dut_d1_q1_n1} v(xdut_d1_q1.n2)={ns_dut_d1_q1_n2} v(xdut_d1_q1.n3)={ns_dut_d1_q1_n3} v(xdut_d1_q1.d0)={ns_dut_d1_q1_d0} v(xdut_d1_q1.db1)={ns_dut_d1_q1_db1} v(xdut_d1_q1.d2)={ns_dut_d1_q1_d2} v(xdut_d1_q1.db3)={ns_dut_d1_q1_db3} v(xdut_d1_q1.de)={ns_dut_d1_q1_de} v(xdut_d1_q1.qp)={ns_dut_d1_q1_qp} v(xdut_d1_q1.qn)={ns_dut_d1_q1_qn} v(q_dut_d1_q1)={ns_dut_d1_q1_q}

* SKY130_FD_SC_HD__DLXTP_1
* The kit's SPICE netlist, which a schematic run reads, ends its internal net names with
* '#', and the extraction of its layout does not.
* VPB and VNB are tied to the copy's own VPWR and VGND.
vvpwr_kit_d0_q0 vpwr_kit_d0_q0 0 {vdd}
vvgnd_kit_d0_q0 vgnd_kit_d0_q0 0 0
vd_kit_d0_q0 d_kit_d0_q0 0 dc 0
vgate_kit_d0_q0 gate_kit_d0_q0 0 dc 0 pwl(0 {vdd} {t_gate} {vdd} {t_gate+t_edge} 0)
xkit_d0_q0 d_kit_d0_q0 gate_kit_d0_q0 vgnd_kit_d0_q0 vgnd_kit_d0_q0 vpwr_kit_d0_q0 vpwr_kit_d0_q0 q_kit_d0_q0 sky130_fd_sc_hd__dlxtp_1

vvpwr_kit_d0_q1 vpwr_kit_d0_q1 0 {vdd}
vvgnd_kit_d0_q1 vgnd_kit_d0_q1 0 0
vd_kit_d0_q1 d_kit_d0_q1 0 dc 0 pwl(0 {vdd} {t_data} {vdd} {t_data+t_edge} 0)
vgate_kit_d0_q1 gate_kit_d0_q1 0 dc 0 pwl(0 {vdd} {t_gate} {vdd} {t_gate+t_edge} 0)
xkit_d0_q1 d_kit_d0_q1 gate_kit_d0_q1 vgnd_kit_d0_q1 vgnd_kit_d0_q1 vpwr_kit_d0_q1 vpwr_kit_d0_q1 q_kit_d0_q1 sky130_fd_sc_hd__dlxtp_1

vvpwr_kit_d1_q0 vpwr_kit_d1_q0 0 {vdd}
vvgnd_kit_d1_q0 vgnd_kit_d1_q0 0 0
vd_kit_d1_q0 d_kit_d1_q0 0 dc {vdd} pwl(0 0 {t_data} 0 {t_data+t_edge} {vdd})
vgate_kit_d1_q0 gate_kit_d1_q0 0 dc 0 pwl(0 {vdd} {t_gate} {vdd} {t_gate+t_edge} 0)
xkit_d1_q0 d_kit_d1_q0 gate_kit_d1_q0 vgnd_kit_d1_q0 vgnd_kit_d1_q0 vpwr_kit_d1_q0 vpwr_kit_d1_q0 q_kit_d1_q0 sky130_fd_sc_hd__dlxtp_1

vvpwr_kit_d1_q1 vpwr_kit_d1_q1 0 {vdd}
vvgnd_kit_d1_q1 vgnd_kit_d1_q1 0 0
vd_kit_d1_q1 d_kit_d1_q1 0 dc {vdd}
vgate_kit_d1_q1 gate_kit_d1_q1 0 dc 0 pwl(0 {vdd} {t_gate} {vdd} {t_gate+t_edge} 0)
xkit_d1_q1 d_kit_d1_q1 gate_kit_d1_q1 vgnd_kit_d1_q1 vgnd_kit_d1_q1 vpwr_kit_d1_q1 vpwr_kit_d1_q1 q_kit_d1_q1 sky130_fd_sc_hd__dlxtp_1

.nodeset v(xkit_d0_q0.a_27_47#)={ns_kit_d0_q0_a_27_47} v(xkit_d0_q0.a_193_47#)={ns_kit_d0_q0_a_193_47}
+ v(xkit_d0_q0.a_299_47#)={ns_kit_d0_q0_a_299_47} v(xkit_d0_q0.a_465_47#)={ns_kit_d0_q0_a_465_47}
+ v(xkit_d0_q0.a_465_369#)={ns_kit_d0_q0_a_465_369} v(xkit_d0_q0.a_560_47#)={ns_kit_d0_q0_a_560_47}
+ v(xkit_d0_q0.a_644_413#)={ns_kit_d0_q0_a_644_413} v(xkit_d0_q0.a_659_47#)={ns_kit_d0_q0_a_659_47}
+ v(xkit_d0_q0.a_713_21#)={ns_kit_d0_q0_a_713_21} v(q_kit_d0_q0)={ns_kit_d0_q0_q}
.nodeset v(xkit_d0_q1.a_27_47#)={ns_kit_d0_q1_a_27_47} v(xkit_d0_q1.a_193_47#)={ns_kit_d0_q1_a_193_47}
+ v(xkit_d0_q1.a_299_47#)={ns_kit_d0_q1_a_299_47} v(xkit_d0_q1.a_465_47#)={ns_kit_d0_q1_a_465_47}
+ v(xkit_d0_q1.a_465_369#)={ns_kit_d0_q1_a_465_369} v(xkit_d0_q1.a_560_47#)={ns_kit_d0_q1_a_560_47}
+ v(xkit_d0_q1.a_644_413#)={ns_kit_d0_q1_a_644_413} v(xkit_d0_q1.a_659_47#)={ns_kit_d0_q1_a_659_47}
+ v(xkit_d0_q1.a_713_21#)={ns_kit_d0_q1_a_713_21} v(q_kit_d0_q1)={ns_kit_d0_q1_q}
.nodeset v(xkit_d1_q0.a_27_47#)={ns_kit_d1_q0_a_27_47} v(xkit_d1_q0.a_193_47#)={ns_kit_d1_q0_a_193_47}
+ v(xkit_d1_q0.a_299_47#)={ns_kit_d1_q0_a_299_47} v(xkit_d1_q0.a_465_47#)={ns_kit_d1_q0_a_465_47}
+ v(xkit_d1_q0.a_465_369#)={ns_kit_d1_q0_a_465_369} v(xkit_d1_q0.a_560_47#)={ns_kit_d1_q0_a_560_47}
+ v(xkit_d1_q0.a_644_413#)={ns_kit_d1_q0_a_644_413} v(xkit_d1_q0.a_659_47#)={ns_kit_d1_q0_a_659_47}
+ v(xkit_d1_q0.a_713_21#)={ns_kit_d1_q0_a_713_21} v(q_kit_d1_q0)={ns_kit_d1_q0_q}
.nodeset v(xkit_d1_q1.a_27_47#)={ns_kit_d1_q1_a_27_47} v(xkit_d1_q1.a_193_47#)={ns_kit_d1_q1_a_193_47}
+ v(xkit_d1_q1.a_299_47#)={ns_kit_d1_q1_a_299_47} v(xkit_d1_q1.a_465_47#)={ns_kit_d1_q1_a_465_47}
+ v(xkit_d1_q1.a_465_369#)={ns_kit_d1_q1_a_465_369} v(xkit_d1_q1.a_560_47#)={ns_kit_d1_q1_a_560_47}
+ v(xkit_d1_q1.a_644_413#)={ns_kit_d1_q1_a_644_413} v(xkit_d1_q1.a_659_47#)={ns_kit_d1_q1_a_659_47}
+ v(xkit_d1_q1.a_713_21#)={ns_kit_d1_q1_a_713_21} v(q_kit_d1_q1)={ns_kit_d1_q1_q}

* OFF DEVICES OF STATE D1_Q0
* D high with 0 stored (n0 = n2 = Q = DB1 = DB3 = DE = 0, n1 = n3 = D0 = D2 = 1).
* From the CDL, the devices off with the full supply across them:
*   XMP0 XMP2                                 pfet_01v8_hvt  w 0.42  l 0.35
*   XMPI1 XMPI3                               pfet_01v8_hvt  w 1.0   l 0.25
*   XMPIE                                     pfet_01v8      w 1.26  l 0.25
*   XMPO1 and XMPO3 in series                 pfet_01v8_hvt  w 0.42  l 0.35
*   XMA0 to XMA3 XMN1 XMN3 XMNI0 XMNI2        nfet_01v8      w 0.42  l 0.18
* Each stands alone with its gate and body at its source, the C-element stack
* with both gates off. Its diffusions are those the strip drawer gives it:
* 0.265 x 0.42 um at a strip end, half of 0.28 x 0.42 um in a shared middle,
* and for the wider driver PMOS 0.265 x 1.0 um and 0.14 x 1.0 um. The drain
* at the rail opposite the source takes the diffusion of the net that sits
* there. Their junctions carry much of the cell's leakage at ss 100 C, so the
* areas must follow a redrawn layout.
vlone lone 0 {vdd}
xoff_mp0 0 lone lone lone sky130_fd_pr__pfet_01v8_hvt ad=0.1113 pd=1.37 as=0.0588 ps=0.7 w=0.42 l=0.35
xoff_mp2 0 lone lone lone sky130_fd_pr__pfet_01v8_hvt ad=0.1113 pd=1.37 as=0.0588 ps=0.7 w=0.42 l=0.35
xoff_mpi1 0 lone lone lone sky130_fd_pr__pfet_01v8_hvt ad=0.265 pd=2.53 as=0.14 ps=1.28 w=1 l=0.25
xoff_mpi3 0 lone lone lone sky130_fd_pr__pfet_01v8_hvt ad=0.265 pd=2.53 as=0.14 ps=1.28 w=1 l=0.25
xoff_mpie 0 lone lone lone sky130_fd_pr__pfet_01v8 ad=0.3339 pd=3.05 as=0.3339 ps=3.05 w=1.26 l=0.25
xoff_mpo1 stack lone lone lone sky130_fd_pr__pfet_01v8_hvt ad=0.0588 pd=0.7 as=0.1113 ps=1.37 w=0.42 l=0.35
xoff_mpo3 0 lone stack lone sky130_fd_pr__pfet_01v8_hvt ad=0.1113 pd=1.37 as=0.0588 ps=0.7 w=0.42 l=0.35
xoff_ma0 lone 0 0 0 sky130_fd_pr__nfet_01v8 ad=0.1113 pd=1.37 as=0.0588 ps=0.7 w=0.42 l=0.18
xoff_ma2 lone 0 0 0 sky130_fd_pr__nfet_01v8 ad=0.1113 pd=1.37 as=0.0588 ps=0.7 w=0.42 l=0.18
xoff_ma1 lone 0 0 0 sky130_fd_pr__nfet_01v8 ad=0.0588 pd=0.7 as=0.1113 ps=1.37 w=0.42 l=0.18
xoff_ma3 lone 0 0 0 sky130_fd_pr__nfet_01v8 ad=0.0588 pd=0.7 as=0.1113 ps=1.37 w=0.42 l=0.18
xoff_mn1 lone 0 0 0 sky130_fd_pr__nfet_01v8 ad=0.0588 pd=0.7 as=0.1113 ps=1.37 w=0.42 l=0.18
xoff_mn3 lone 0 0 0 sky130_fd_pr__nfet_01v8 ad=0.0588 pd=0.7 as=0.1113 ps=1.37 w=0.42 l=0.18
xoff_mni0 lone 0 0 0 sky130_fd_pr__nfet_01v8 ad=0.1113 pd=1.37 as=0.0588 ps=0.7 w=0.42 l=0.18
xoff_mni2 lone 0 0 0 sky130_fd_pr__nfet_01v8 ad=0.1113 pd=1.37 as=0.0588 ps=0.7 w=0.42 l=0.18

.control
set num_threads=1

* WRITE
tran 5p 9n 0 20p
let last = length(time) - 1
foreach state d0_q0 d0_q1 d1_q0 d1_q1
  foreach node n0 n1 n2 n3 d0 db1 d2 db3 de qp qn
    let final = v(xdut_{$state}.{$node})[last]
    alterparam ns_dut_{$state}_{$node} = $&final
  end
  let final = v(q_dut_{$state})[last]
  alterparam ns_dut_{$state}_q = $&final
  foreach node a_27_47 a_193_47 a_299_47 a_465_47 a_465_369 a_560_47 a_644_413 a_659_47 a_713_21
    let final = v(xkit_{$state}.{$node}#)[last]
    alterparam ns_kit_{$state}_{$node} = $&final
  end
  let final = v(q_kit_{$state})[last]
  alterparam ns_kit_{$state}_q = $&final
end

* HOLD
reset
op

* READBACK AND POWER
* A state is in error when a storage node is more than 10 % of the supply
* away from the rail it should hold. In dlxtp_1, a_560_47 holds the stored
* value and a_713_21 its complement.
let supply = v(vpwr_dut_d0_q0)
let tolerance = 0.1 * supply
let readback_errors = 0
let kit_readback_errors = 0
let worst_pw = 0
let best_pw = 1e30
let kit_worst_pw = 0
let kit_best_pw = 1e30
foreach data 0 1
  foreach stored 0 1
    let high = {$stored} * supply
    let low = supply - high
    let n0 = v(xdut_d{$data}_q{$stored}.n0)
    let n1 = v(xdut_d{$data}_q{$stored}.n1)
    let n2 = v(xdut_d{$data}_q{$stored}.n2)
    let n3 = v(xdut_d{$data}_q{$stored}.n3)
    let kit_node = v(xkit_d{$data}_q{$stored}.a_560_47#)
    let kit_complement = v(xkit_d{$data}_q{$stored}.a_713_21#)
    echo "readback d{$data}_q{$stored}: dice_lat_1 n0 n1 n2 n3 $&n0 $&n1 $&n2 $&n3, dlxtp_1 a_560_47 a_713_21 $&kit_node $&kit_complement"
    let miss = (abs(n0 - high) gt tolerance) or (abs(n2 - high) gt tolerance)
    let miss = miss or (abs(n1 - low) gt tolerance) or (abs(n3 - low) gt tolerance)
    let readback_errors = readback_errors + miss
    let miss = (abs(kit_node - high) gt tolerance) or (abs(kit_complement - low) gt tolerance)
    let kit_readback_errors = kit_readback_errors + miss

    foreach cell dut kit
      let power = 0
      foreach source vpwr vgnd d gate
        let power = power - v({$source}_{$cell}_d{$data}_q{$stored}) * i(v{$source}_{$cell}_d{$data}_q{$stored})
      end
      let {$cell}_d{$data}_q{$stored}_pw = power * 1e12
    end
    let dut_pw = dut_d{$data}_q{$stored}_pw
    let kit_pw = kit_d{$data}_q{$stored}_pw
    if dut_pw gt worst_pw
      let worst_pw = dut_pw
    end
    if dut_pw lt best_pw
      let best_pw = dut_pw
    end
    if kit_pw gt kit_worst_pw
      let kit_worst_pw = kit_pw
    end
    if kit_pw lt kit_best_pw
      let kit_best_pw = kit_pw
    end
  end
end
let d0_q0_pw = dut_d0_q0_pw
let d0_q1_pw = dut_d0_q1_pw
let d1_q0_pw = dut_d1_q0_pw
let d1_q1_pw = dut_d1_q1_pw
let ratio_to_kit = worst_pw / kit_worst_pw

* OFF-CURRENT SUM
let offsum_pw = -v(lone) * i(vlone) * 1e12
let offsum_error_pct = 100 * abs(offsum_pw - d1_q0_pw) / d1_q0_pw

print readback_errors kit_readback_errors
print d0_q0_pw d0_q1_pw d1_q0_pw d1_q1_pw worst_pw best_pw
print kit_d0_q0_pw kit_d0_q1_pw kit_d1_q0_pw kit_d1_q1_pw kit_worst_pw kit_best_pw
print ratio_to_kit offsum_pw offsum_error_pct
.endc

.end
