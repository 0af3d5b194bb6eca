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
     - drawn, every check passes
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
     - drawn, every check passes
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
cells against. Its two storage nodes n0 (at the level of D) and n1 are a plain
cross-coupled pair with exactly the devices of dice_lat_1: pull-ups
pfet_01v8_hvt W 0.42 L 0.35, pull-downs and NMOS access devices nfet_01v8
W 0.42 L 0.18, the same D-complement inverter and the same output inverter
(Q = !n1). It is drawn by the same strip drawer as dice_lat_1 in five strips
instead of eight. signoff's area figure is 86.09 um2 against 124.98 um2 for
dice_lat_1 and 15.01 um2 (Liberty area) for the kit's dlxtp_1. Neither latch
is drawn at library density yet.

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
- In dice_latr_1 only n0 and n2 get reset devices, each with its own reset
  inverter, because the loop pulls n1 and n3 by itself. The reset must also
  win while GATE is high, so the data path is gated by RESET_B (DB = NAND(D,
  RESET_B), with n0 and n2 fed from its inverse), and Q stays low while
  RESET_B is low whatever GATE and D do.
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
