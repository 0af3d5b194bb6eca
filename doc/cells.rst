Cells
=====

Every cell is a block (LEF CLASS BLOCK) with its bodies tied inside, so no
cell has VPB or VNB ports. Names carry no kit prefix. The table lists the
whole library; cells marked "planned" are not drawn yet and each has a row in
signoff/pending.

.. list-table::
   :header-rows: 1

   * - Cell
     - Function
     - Ports
     - State
   * - dice_lat_1
     - DICE latch, transparent while GATE is high
     - D, GATE, Q, VPWR, VGND
     - drawn, every check passes; the goals on the least charge over every
       net and on setup are not met (signoff/pending)
   * - dice_latr_1
     - dice_lat_1 with asynchronous active-low reset
     - D, GATE, RESET_B, Q, VPWR, VGND
     - planned
   * - dice_df_1
     - rising-edge flip-flop of two DICE latches
     - D, CLK, Q, VPWR, VGND
     - planned
   * - maj3_1, maj3_2
     - X = majority of A, B, C
     - A, B, C, X, VPWR, VGND
     - planned
   * - ref_lat_1
     - unhardened reference latch, storage devices sized as in dice_lat_1
     - D, GATE, Q, VPWR, VGND
     - drawn, every check passes; strike reference only (Cells, Reference
       latch)
   * - inv_1, inv_4, buf_2, tie_hilo
     - logic and tie cells of the slice
     - see the slice notes
     - planned
   * - endcap_1, grtie_1
     - column ends and tap rows of the slice
     - VPWR, VGND
     - planned
   * - tmr_slice_4
     - four-bit triple-redundant register
     - D[3:0], CLK, Q[3:0], VPWR, VGND
     - planned

Reference latch
---------------

ref_lat_1 is the unhardened latch that the strike benches measure the DICE
cells against. It is meant only as the strike reference, not for use in a
design. D reaches n0 through its access device, so while GATE is high the
driver of D fights the storage loop. From the kit's buf_1 a rise of D while
GATE is high is not written at ss, 1.6 V and 25 C, and at tt it is written
later than the Liberty gives. Its views hold for D from a stiff source, as in
the strike benches.

Its two storage nodes n0 (at the level of D) and n1 are a plain
cross-coupled pair with the storage devices of dice_lat_1: pull-ups
pfet_01v8_hvt W 0.42 L 0.35, pull-downs and NMOS access devices nfet_01v8
W 0.42 L 0.18. Its data and output stages are those of the first dice_lat_1,
with D on the n0 access device, one D-complement inverter (DB) on the n1 one
and an output inverter (Q = !n1). dice_lat_1 now gives every access device a
data net of its own and takes Q from a C-element of n1 and n3
(doc/dice_lat_1.rst). ref_lat_1 is drawn by the same strip drawer in five
strips, against fourteen for dice_lat_1. Its Liberty area is 79.764 um2,
against 201.756 um2 for dice_lat_1 (lib/purlin_guard__tt_025C_1v80.lib) and
15.01 um2 for the kit's dlxtp_1. Neither latch is drawn at library density
yet.

The write figures come from a transient of the extracted ref_lat_1 at main
f22e702, outside the benches. D and GATE each came from the kit's buf_1 on
0.1 ns ramps, and Q drove 0.5 fF and the kit's inv_1. The cell took 16 writes,
each a 10 ns GATE pulse with D moved 3 ns into it, five of them rises of D.

- At ss, 1.6 V and 25 C, each rise of D stopped at 0.67 V and left Q at 0.
  With 12.2 fF on Q, and at -40 C for ss at 1.6 V and ff at 1.8 V, the same
  five writes failed. All 16 were written behind the kit's buf_2, and also
  behind the buf_1 with D moved before GATE rose.
- At tt, 1.8 V and 25 C all 16 were written. A rise took 1.45 ns from the
  buf_1's input to the inv_1's output, where OpenSTA's arc delays from the
  shipped tt Liberty and the kit's add up to 0.57 ns. Most of it is in the
  buf_1, whose output rose in 1.18 ns (20 % to 80 %) where its table gives
  0.17 ns for the 13.9 fF of D. A fall took 0.58 ns against 0.61 ns.
- At ss, 1.6 V and 100 C, and at ff, 1.8 V and 125 C, all 16 were written.

Rules for cells not drawn yet
-----------------------------

These come from the second review of the plan and from the review of the
changes made since, and bind the cells when they are drawn.

- A strike on a shared internal clock or reset node can open every access or
  reset device of a DICE latch at once, and the write that follows is not
  something the four-node loop can resist. In dice_df_1 each master access
  device is therefore driven by its own clock inverter from CLK. The slave
  access devices are gated by the CLK net itself, which in the slice is
  already one net per copy, because an inverter of their own would need a
  shared inverted clock.
- dice_df_1 feeds slave node k from master node k, so one strike on a master
  node drives only one slave node.
- In dice_latr_1 and dice_df_1 no net other than a storage node may reach
  two access devices. A strike that pulls a shared data net below ground
  opens every access device on it at once and writes a same-value pair, which
  the loop cannot resist (doc/dice_lat_1.rst, Variants). Each access device
  therefore gets a data net of its own, driven by its own gate, and the
  strike benches strike each of those nets. The same holds for an internal
  clock or reset net: none may gate or feed more than one device that writes
  a storage node. Only the pins (D, GATE, CLK, RESET_B) and the storage nodes
  reach several such devices, and the slice bench strikes the pins.
- The outputs of dice_latr_1 and dice_df_1 follow dice_lat_1's output stage:
  Q comes from a C-element of n1 and n3, so a strike on one storage node that
  the loop recovers from does not reach Q.
- In dice_latr_1 only n0 and n2 get reset devices, each with its own reset
  inverter, because the loop pulls n1 and n3 by itself. The reset must also
  win while GATE is high, so the data path is gated by RESET_B (each data
  driver a NAND or NOR with RESET_B, one per access device), and Q stays low
  while RESET_B is low whatever GATE and D do.
- The strike benches of dice_df_1 and dice_latr_1 also strike every internal
  clock and reset node, with the stored bit opposite to the value that node
  would write, and count those flips with the others.
- Leakage figures checked against a sum of single-device off-currents take
  those currents at the supply of the state being checked, 1.8 V for the
  locked leakage rows and 1.6 V for the ss Liberty states.
- The slice's setup and hold are bisected on its own netlist, where the voted
  Q is right as soon as two copies capture. A point passes only when all three
  copy outputs (q_a, q_b, q_c) capture the new value, and the Liberty gives the
  worst copy's setup and hold.
- A cell with no well of its own at its VPWR edge keeps its p+ taps 0.32 um
  and its n+ diffusion 0.53 um below that edge (slice/spec.tcl), and the
  abutment of such a cell under a flipped buf_2 or grtie_1 is checked once
  those cells exist.
