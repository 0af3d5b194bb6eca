Design review
=============

Each row is a failing case found by a review of the plan, the fix we took or
the reason there is none, and the test or run in this project that covers it.
"Not built yet" means the part is not drawn or written, and signoff/pending
holds its row.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - #
     - Failing case
     - Severity
     - Fix or reason
     - Covered by
   * - R1
     - Three dice_df_1 rows with alternating rails put copy B in MX, so its Q
       on T0 meets copy A's and the outputs short.
     - high
     - A buf_2 row between flip-flop rows keeps every dice_df_1 row R0, and
       slice/spec.tcl lists each row's orientation.
     - tests/slice_spec.test checks that rails alternate and every dice_df_1
       row is R0. LVS of tmr_slice_4 and the audit's orientation rule are not
       built yet.
   * - R2
     - One CK net per bit lets a single strike clock all three copies.
     - high
     - One buffer and one CK net per copy, joined at one CLK pin.
     - Not built yet (locked row tmr_slice_4_single_copy).
   * - R3
     - One ngspice process per simulation cannot fit the CI time.
     - high
     - One session per cell, corner and arc group, stepping inside .control.
     - Not built yet (characteriser). The length study and the pair-strike
       bench already step inside one session each.
   * - R4
     - make wrote views over the committed files, so a stale view passed.
     - high
     - Views are built under build/ and copied by make views; [[rebuilt]]
       compares them.
     - signoff rebuilt on lef/, and the stale_lef fault, which edits the
       committed LEF and is caught there. Liberty and Verilog are not built
       yet.
   * - R5
     - Critical charge checked against C x V/2 cannot tell a right cell from
       a wrong one.
     - medium
     - The deck integrates its own injected current, which must match within
       2 %, and the struck node must move toward its rail.
     - For the pair-strike bench: row dice_lat_1_pair_strike_charge and the
       faults pair_strike_double and pair_strike_sense. The strike benches are
       not built yet.
   * - R6
     - Leakage summed over sources cancels to zero or doubles.
     - medium
     - Leakage is the sum of V times I over supply and input sources.
     - Not built yet (leakage bench).
   * - R7
     - Characteriser and signoff at different gmin disagree by a factor of
       four on dlxtp_1.
     - medium
     - options = "gmin=1e-15 abstol=1e-15" under [spice].
     - Set in signoff/purlin.toml. The arcs leakage items are not run yet.
   * - R8
     - mcon painted as li is legal li, and a pin whose label is not a port
       loses both its pin shape and its LEF pin.
     - medium
     - The mcon fault is credited to LVS of via sweep cases labelled on both
       ends, and expected pins come from the CDL.
     - Not built yet (sweep and audit).
   * - R9
     - The length study was quoted at 125 C only, where the judged corners
       behave differently.
     - medium
     - Study at tt 25 C, ss 100 C and ff 125 C, an off-PMOS budget per
       storage cell, NMOS-only access.
     - benches/length_study.sp by make length-study, doc/leakage.rst, and the
       write path of dice_lat_1 (LVS).
   * - R10
     - The sweep has 78 cases and the kit's KLayout deck takes about 8 s a
       cell.
     - low
     - 78 cases and their time in doc/ci.rst.
     - Not built yet.
   * - R11
     - A .nodeset on Q alone does not pick the stored state, and a transient
       alone does not settle.
     - medium
     - Transient writes the state, every node gets a .nodeset, then an
       operating point, and the storage nodes are read back.
     - Not built yet (leakage bench).

Found while measuring
---------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - #
     - Failing case
     - Severity
     - Fix or reason
     - Covered by
   * - M1
     - The ss parameter set of pfet_01v8_hvt in the 0.25 to 0.5 um bin is
       refused by the BSIM4 check from L 0.45, and the op gives microamperes
       at L 0.4 and 0.45.
     - medium
     - No hvt PMOS longer than 0.35 um in that bin.
     - make length-study marks the refused points, doc/leakage.rst.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - #
     - Failing case
     - Severity
     - Fix or reason
     - Covered by
   * - S1
     - In dice_df_1 one strike on a shared internal inverted clock opens all
       four master access devices, and the write that follows loses the bit.
       A shared reset inverter in dice_latr_1 has the same fault. The benches
       strike storage nodes only.
     - high
     - Each access device gets its own clock inverter and each reset device
       its own reset inverter, and the benches also strike every internal
       clock and reset node with D opposite the stored bit (doc/cells.rst).
     - Not built yet.
   * - S2
     - Neighbouring nodes also form upsetting pairs (node k at 0 pushed up
       with node k+1 at 1 pushed down), and a layout that separates only the
       same-value pairs can leave one in a half.
     - high
     - The case holds: on the extracted cell at tt all four forward pairs
       flip and the four reverse pairs recover. dice_lat_1 puts the devices
       in two halves with no upsetting pair in one half, and the separation
       counts every upsetting pair.
     - Rows dice_lat_1_forward_pairs_upset and dice_lat_1_reverse_pairs_hold
       in signoff/purlin.toml; tests/layout_rules.test (at least 2.5 um)
       with the fault pair_rows_adjacent.
   * - S3
     - Slice setup and hold bisected on the voted Q end at the second-best
       copy, so one copy can capture the wrong bit in legal use.
     - medium
     - A point passes only when q_a, q_b and q_c all capture, and the worst
       copy is published (doc/cells.rst).
     - Not built yet.
