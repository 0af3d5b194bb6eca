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
     - drawn, drawn checks pass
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
     - planned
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

Rules for cells not drawn yet
-----------------------------

These come from the second review of the plan and bind the cells when they
are drawn.

- A strike on a shared internal clock or reset node can open every access or
  reset device of a DICE latch at once, and the write that follows is not
  something the four-node loop can resist. In dice_df_1 each master and slave
  access device is therefore driven by its own clock inverter, and in
  dice_latr_1 each storage node's reset device by its own reset inverter. Their
  strike benches also strike every internal clock and reset node with D
  opposite to the stored bit, and count those flips with the others.
- The slice's setup and hold are bisected on its own netlist, where the voted
  Q is right as soon as two copies capture. A point passes only when all three
  copy outputs (q_a, q_b, q_c) capture the new value, and the Liberty gives the
  worst copy's setup and hold.
