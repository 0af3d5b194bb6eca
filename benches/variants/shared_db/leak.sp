hold leakage of dice_lat_1 beside sky130_fd_sc_hd__dlxtp_1, every hold state
* Variant shared_db: dice_lat_1 as first drawn, one DB net for the n1 and n3 access devices.
* Written by benches/variants/decks.tcl from benches/variants/leak.template.

* STATES
* One copy of each cell per hold state. Copy dX_qY holds Y with D at X. The
* pwl writes the state while GATE is high and then moves D to its hold level.
* The operating point sees the dc values.
.param t_gate=3n t_data=6n t_edge=67p

* The nodeset defaults select the opposite stored value. The control section
* replaces them with the transient's final values, so a nodeset that is not
* replaced reads back as an error.
.param ns_dut_d0_q0_n0={vdd} ns_dut_d0_q0_n1=0 ns_dut_d0_q0_n2={vdd} ns_dut_d0_q0_n3=0 ns_dut_d0_q0_db=0 ns_dut_d0_q0_q={vdd}
.param ns_dut_d0_q1_n0=0 ns_dut_d0_q1_n1={vdd} ns_dut_d0_q1_n2=0 ns_dut_d0_q1_n3={vdd} ns_dut_d0_q1_db=0 ns_dut_d0_q1_q=0
.param ns_dut_d1_q0_n0={vdd} ns_dut_d1_q0_n1=0 ns_dut_d1_q0_n2={vdd} ns_dut_d1_q0_n3=0 ns_dut_d1_q0_db=0 ns_dut_d1_q0_q={vdd}
.param ns_dut_d1_q1_n0=0 ns_dut_d1_q1_n1={vdd} ns_dut_d1_q1_n2=0 ns_dut_d1_q1_n3={vdd} ns_dut_d1_q1_db=0 ns_dut_d1_q1_q=0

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

.nodeset v(xdut_d0_q0.n0)={ns_dut_d0_q0_n0} v(xdut_d0_q0.n1)={ns_dut_d0_q0_n1} v(xdut_d0_q0.n2)={ns_dut_d0_q0_n2} v(xdut_d0_q0.n3)={ns_dut_d0_q0_n3} v(xdut_d0_q0.db)={ns_dut_d0_q0_db} v(q_dut_d0_q0)={ns_dut_d0_q0_q}
.nodeset v(xdut_d0_q1.n0)={ns_dut_d0_q1_n0} v(xdut_d0_q1.n1)={ns_dut_d0_q1_n1} v(xdut_d0_q1.n2)={ns_dut_d0_q1_n2} v(xdut_d0_q1.n3)={ns_dut_d0_q1_n3} v(xdut_d0_q1.db)={ns_dut_d0_q1_db} v(q_dut_d0_q1)={ns_dut_d0_q1_q}
.nodeset v(xdut_d1_q0.n0)={ns_dut_d1_q0_n0} v(xdut_d1_q0.n1)={ns_dut_d1_q0_n1} v(xdut_d1_q0.n2)={ns_dut_d1_q0_n2} v(xdut_d1_q0.n3)={ns_dut_d1_q0_n3} v(xdut_d1_q0.db)={ns_dut_d1_q0_db} v(q_dut_d1_q0)={ns_dut_d1_q0_q}
.nodeset v(xdut_d1_q1.n0)={ns_dut_d1_q1_n0} v(xdut_d1_q1.n1)={ns_dut_d1_q1_n1} v(xdut_d1_q1.n2)={ns_dut_d1_q1_n2} v(xdut_d1_q1.n3)={ns_dut_d1_q1_n3} v(xdut_d1_q1.db)={ns_dut_d1_q1_db} v(q_dut_d1_q1)={ns_dut_d1_q1_q}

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
* D high with 0 stored (n0 = n2 = Q = DB = 0, n1 = n3 = 1), the worst state in
* the Liberty (D&!GATE&!Q). From the CDL, the devices off with the full supply
* across them:
*   XMP0 XMP2 XMPI                   pfet_01v8_hvt  w 0.42  l 0.35
*   XMPO                             pfet_01v8_hvt  w 0.42  l 0.18
*   XMA0 XMA1 XMA2 XMA3 XMN1 XMN3    nfet_01v8      w 0.42  l 0.18
* Each stands alone with its gate and body at its source. Its diffusions are
* those the strip drawer gives it: 0.265 x 0.42 um at a strip end, half of
* 0.28 x 0.42 um in the shared middle. Their junctions carry about half the
* cell's leakage at ss 100 C, so the areas must follow a redrawn layout.
vlone lone 0 {vdd}
xoff_mp0 0 lone lone lone sky130_fd_pr__pfet_01v8_hvt ad=0.1113 pd=1.37 as=0.0588 ps=0.7 w=0.42 l=0.35
xoff_mp2 0 lone lone lone sky130_fd_pr__pfet_01v8_hvt ad=0.1113 pd=1.37 as=0.0588 ps=0.7 w=0.42 l=0.35
xoff_mpi 0 lone lone lone sky130_fd_pr__pfet_01v8_hvt ad=0.1113 pd=1.37 as=0.0588 ps=0.7 w=0.42 l=0.35
xoff_mpo 0 lone lone lone sky130_fd_pr__pfet_01v8_hvt ad=0.1113 pd=1.37 as=0.0588 ps=0.7 w=0.42 l=0.18
xoff_ma0 lone 0 0 0 sky130_fd_pr__nfet_01v8 ad=0.1113 pd=1.37 as=0.0588 ps=0.7 w=0.42 l=0.18
xoff_ma2 lone 0 0 0 sky130_fd_pr__nfet_01v8 ad=0.1113 pd=1.37 as=0.0588 ps=0.7 w=0.42 l=0.18
xoff_ma1 lone 0 0 0 sky130_fd_pr__nfet_01v8 ad=0.0588 pd=0.7 as=0.1113 ps=1.37 w=0.42 l=0.18
xoff_ma3 lone 0 0 0 sky130_fd_pr__nfet_01v8 ad=0.0588 pd=0.7 as=0.1113 ps=1.37 w=0.42 l=0.18
xoff_mn1 lone 0 0 0 sky130_fd_pr__nfet_01v8 ad=0.0588 pd=0.7 as=0.1113 ps=1.37 w=0.42 l=0.18
xoff_mn3 lone 0 0 0 sky130_fd_pr__nfet_01v8 ad=0.0588 pd=0.7 as=0.1113 ps=1.37 w=0.42 l=0.18

.control
set num_threads=1

* WRITE
tran 5p 9n 0 20p
let last = length(time) - 1
foreach state d0_q0 d0_q1 d1_q0 d1_q1
  foreach node n0 n1 n2 n3 db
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
