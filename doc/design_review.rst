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
     - char/char.tcl runs one ngspice session per cell, corner and group, with
       a pool of workers. ``make char`` (both cells at tt and ss) took
       219.8 s on two cores and 69.5 s on eight in the step table of CI
       time. The length study and the pair-strike bench also step inside one
       session each.
   * - R4
     - make wrote views over the committed files, so a stale view passed.
     - high
     - Views are built under build/ and copied by make views; [[rebuilt]]
       compares them.
     - signoff rebuilt on lef/, lib/ and verilog/, with the faults stale_lef
       and stale_liberty, which edit the committed LEF and tt Liberty and are
       caught there.
   * - R5
     - Critical charge checked against C x V/2 cannot tell a right cell from
       a wrong one.
     - medium
     - The deck integrates its own injected current, which must match within
       2 %, and the struck node must move toward its rail.
     - Rows ref_lat_1_strike_charge, dice_lat_1_strike_charge,
       ref_lat_1_strike_sense and dice_lat_1_strike_sense of the strike benches,
       with the faults strike_double and strike_sense. For the pair-strike
       bench, rows dice_lat_1_pair_strike_charge (fault pair_strike_double),
       dice_lat_1_pair_strike_sense (no struck node may first move the wrong
       way) and dice_lat_1_forward_pairs_upset (all four forward pairs must
       flip, fault pair_strike_sense). The fault pair_strike_one_source
       reverses the n3 source alone, which the charge row cannot see, and
       must fail both the sense row and the forward row.
       tests/strike_scripts.test runs the shared strike scripts on a made-up
       cell, just past each limit.
   * - R6
     - Leakage summed over sources cancels to zero or doubles.
     - medium
     - Leakage is the sum of V times I over supply and input sources.
     - The characteriser's leakage (pick::leakage). tests/char.test case
       leakage-1 sums VPWR and VGND as sources and fails on a zero or doubled
       figure. The leakage bench leak_dice_lat_1 sums V times I over each
       copy's own sources, and row dice_lat_1_leak_offsum holds its worst state
       within 10 % of the lone off devices at tt and ss (max = 10 in
       signoff/purlin.toml). ``signoff sim signoff/purlin.toml
       leak_dice_lat_1`` at main 663430e gives 0.0018 % at tt and 0.00017 %
       at ss.
   * - R7
     - Characteriser and signoff at different gmin disagree by a factor of
       four on dlxtp_1.
     - medium
     - options = "gmin=1e-15 abstol=1e-15" under [spice].
     - Set in signoff/purlin.toml, and the characteriser uses the same. The
       arcs leakage items of dice_lat_1 pass at tt and ss, where the
       configured gmin is 1e-15 itself.
   * - R8
     - mcon painted as li is legal li, and a pin whose label is not a port
       loses both its pin shape and its LEF pin.
     - medium
     - The mcon fault is credited to LVS of via sweep cases labelled on both
       ends, and expected pins come from the CDL.
     - Faults mcon_as_li (signoff LVS of via_mcon_via1, signoff/pcells.toml)
       and pin_not_port (the audit's pins rule, signoff/purlin.toml) in
       signoff's faults check. tests/layout_faults.test shows the pins rule
       passing on a clean copy and failing on the patched one, and
       tests/gds_audit.test case pins-2 is a label that is not a port.
   * - R9
     - The length study was quoted at 125 C only, where the judged corners
       behave differently.
     - medium
     - Study at tt 25 C, ss 100 C and ff 125 C, an off-PMOS budget per
       storage cell, NMOS-only access.
     - benches/length_study.sp by make length-study, doc/leakage.rst, and the
       write path of dice_lat_1 (LVS). The leakage bench runs at tt 25 C and
       ss 100 C in signoff and at ff 125 C under make leakage-hot, and the
       datasheet gives all three beside dlxtp_1.
   * - R10
     - The sweep has 78 cases and the kit's KLayout deck takes about 8 s a
       cell.
     - low
     - 78 cases and their time in doc/ci.rst.
     - signoff/pcells.toml with the 78 cases, held to the case table by
       tests/pcell_sweep.test; its two-core time is in doc/ci.rst.
   * - R11
     - A .nodeset on Q alone does not pick the stored state, and a transient
       alone does not settle.
     - medium
     - Transient writes the state, every node gets a .nodeset, then an
       operating point, and the storage nodes are read back.
     - The characteriser's two leakage passes. tests/char_readback.test reads
       back both stored values of dice_lat_1 and ref_lat_1 with the same
       inputs and fails where they agree; tests/char.test covers the readback
       limit. The leakage bench does the same in one session (alterparam sets
       each .nodeset from the transient), and rows dice_lat_1_leak_readback and
       dice_lat_1_leak_kit_readback count the states of either cell that do
       not read back.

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
   * - M2
     - Characterised without the kit's ngspice start-up file, the ss delays
       and slews of dice_lat_1 were 3 % to 7 % slower than signoff's, and
       three arcs items failed; tt agreed within 1 %.
     - medium
     - Every characterisation job gets the kit's spinit as .spiceinit, which
       selects the compatibility mode the models are written for.
     - signoff arcs of dice_lat_1 at ss (doc/characterisation.rst).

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

Review of the changes
---------------------

The changes above (channel lengths, upsetting pairs, the dice_lat_1
floorplan, NMOS-only writes and the rules for cells not drawn yet) were
given, with the requirements and the plan, to a reviewer that had no part in
them and read nothing else of the project. Where a row says simulated, it
ran short ngspice simulations of its own schematics, not of our cells.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - #
     - Failing case
     - Severity
     - Fix or reason
     - Covered by
   * - V1
     - With RESET_B low, GATE high and D = 1, the access devices write DB =
       0 into n1 and n3 against the reset devices, and Q ends near the
       supply (simulated at tt and ss on three reset styles).
     - high
     - The data path is gated by RESET_B, so an open gate writes the reset
       value (doc/cells.rst).
     - Not built yet (dice_latr_1).
   * - V2
     - Four reset inverters put dice_latr_1 at about 1.4 times dlxtp_1's
       leakage (simulated).
     - medium
     - Reset devices on n0 and n2 only, each with its own inverter.
     - Not built yet (dice_latr_1 and its leakage bench).
   * - V3
     - An inverter per slave access device of dice_df_1 needs a shared
       inverted clock, which the rule forbids.
     - medium
     - Master access devices get their own inverters from CLK; the slave is
       gated by the CLK net, one per copy in the slice (doc/cells.rst).
     - Not built yet (dice_df_1).
   * - V4
     - L 0.35 sits 0.01 um short of a fault in the ss pfet_01v8_hvt set
       (2.09 pA at L 0.36, 619 pA at L 0.38, no refusal before L 0.45), and
       nfet L 0.18 is a sharp minimum at ss (simulated).
     - medium
     - The study now covers 13 lengths around both choices. L 1.0, clean
       and lower in leakage, was built and dropped because writes and
       recovery were too slow at ss. LVS holds every drawn length to its
       schematic value, which on the 5 nm grid is exact.
     - make length-study and doc/leakage.rst; signoff lvs.
   * - V5
     - The study gives ss at 1.8 V while the ss corner runs at 1.6 V, so a
       hand sum from the study misses the ss Liberty leakage threefold
       (simulated).
     - medium
     - Partly wrong for this project: the locked leakage rows judge every
       corner at 1.8 V, which the study matches. A hand sum that checks a
       Liberty state takes its currents at that state's supply
       (doc/cells.rst, doc/leakage.rst). The factor is smaller than the
       review says: ``signoff sim signoff/purlin.toml leak_dice_lat_1
       --corner ss --at vdd=1.6,1.8`` at main 663430e gives 1.4 to 1.7 times
       less power at 1.6 V over the four states.
     - The leakage bench runs every corner at 1.8 V with its lone off
       devices at the same supply (row dice_lat_1_leak_offsum).
   * - V6
     - A cell with no well at its VPWR edge, such as dice_lat_1 with its top
       ptap ring, can meet a flipped neighbour's well that crosses the edge.
     - medium
     - The slice spec bounds the overhang at 0.19 um and gives the
       clearances below such an edge. dice_lat_1's height leaves 0.32 um
       under its top ring.
     - tests/slice_spec.test; the abutment DRC under buf_2 and grtie_1 is
       not built yet.
   * - V7
     - The same-value p+ pairs share one well with taps only on the ring, so
       a lifted well under one row can reach the other (reasoned).
     - low
     - Tap bars across the PMOS ring between the storage rows, which also
       raise the least pair distance from 2.98 to 3.60 um.
     - signoff drc and lvs of dice_lat_1; tests/layout_rules.test.
   * - V8
     - A slave whose n0 and n2 both take master n0 lets one master strike
       drive a same-value slave pair (reasoned).
     - low
     - Slave node k is fed from master node k (doc/cells.rst).
     - Not built yet (dice_df_1).
   * - V9
     - The pair rule names nodes by number, so a cell numbered the other way
       round would swap the forward and reverse pairs unnoticed (reasoned).
     - low
     - The numbering is checked on the schematic, which LVS ties to the
       layout.
     - tests/layout_rules.test, numbering-dice_lat_1.
   * - V10
     - The area quoted for dice_lat_1 was signoff's drawn extent, not the
       footprint.
     - low
     - doc/dice_lat_1.rst gives both.
     - doc/dice_lat_1.rst.
   * - V11
     - New strikes of every pair and internal node add to a CI budget with
       little slack on two cores (reasoned).
     - low
     - The pair-strike bench uses one charge and one session per corner; the
       strike benches bisect in one session per cell and corner and share
       their scripts.
     - Two-core timing of the strike benches and their faults in doc/ci.rst.
   * - V12
     - The nwell reaches the side edges, so a standard cell placed against
       the latch with n+ diffusion within 0.34 um fails DRC (reasoned).
     - low
     - A placement halo of at least 0.34 um, given in doc/dice_lat_1.rst.
     - Not built yet (routed block).

Review of the PCell layer
-------------------------

The sweep, the GDS audit, the three layout faults and the pin and LEF change
of dice_lat_1 were described to a reviewer that had no part in them, together
with the requirements and the plan. It read nothing else of the project. It
ran short ngspice, KLayout and Magic experiments of its own, named in the
rows below, and reasoned the rest.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - #
     - Failing case
     - Severity
     - Fix or reason
     - Covered by
   * - P1
     - The met2 pin bars of dice_lat_1 stop 0.30 um short of both edges, so
       a slice cell drawn the same way would leave a gap in every track at
       each row boundary, and no audit rule checks that a track reaches an
       edge.
     - high
     - dice_lat_1 is not a slice row cell. The audit rules of the slice
       (one bit pitch, the row orientation, and every track pin reaching
       the edges the spec names) come with the slice cells.
     - Not built yet (signoff/pending, plan:check:slice_audit).
   * - P2
     - The rails are centred on the edges, so they hang 0.24 um past the
       cell, while the plan's area target is the drawn extent with nothing
       past the edges.
     - medium
     - The rails follow the slice spec. doc/dice_lat_1.rst gives both the
       footprint and signoff's drawn extent. The area row and its reading
       come with the dense redraw of dice_lat_1.
     - doc/dice_lat_1.rst; the area row is not built yet.
   * - P3
     - The drive bench compares the models with themselves, so it re-checks
       W, L and finger count, which LVS already holds (simulated: one grid
       step wider gave 1.013, seven fingers 0.875, 2.5 ohm of source
       resistance 0.995).
     - medium
     - Kept as the bench row that kind analog needs. It shows that every
       finger extracts as a device that simulates at each corner. A figure
       that only the layout sets, such as the drain capacitance of shared
       diffusion against a hand count, needs a hand model of the wiring
       capacitance too, and is not built.
     - signoff/pcells.toml rows nfet_drive, phvt_drive and pfet_drive.
   * - P4
     - The mcon fault also opened the drain strap of every case, so the via
       case's LVS failure did not show that its two labels catch a broken
       stack.
     - medium
     - A device with one drain region keeps its li1 column as the drain pin,
       so via_mcon_via1 holds mcon only in its stack, and the fault entry
       names that case. It now fails with "the port A is open".
     - Fault mcon_as_li (lvs:via_mcon_via1) in signoff's faults check.
   * - P5
     - The mcon fault has no own test.
     - medium
     - The check that catches it is signoff's LVS, which the project does
       not test. Signoff's faults check plants the patch in a copy and shows
       that LVS of via_mcon_via1 turns from passing to failing.
     - Fault mcon_as_li in signoff's faults check.
   * - P6
     - The sweep never drew a gate contacted below the diffusion or a via
       array.
     - medium
     - The gate side alternates with the finger count, and every other via
       span is a 0.6 um square cut area. Separate gates of pcell::fet are
       drawn by dice_lat_1 only, and regions left without contacts by no
       cell or case yet.
     - tests/pcell_sweep.test table-8 and table-9; signoff drc and lvs of
       signoff/pcells.toml.
   * - P7
     - KLayout joins shapes that touch only at a corner, so a ring closed
       that way counted as a closed loop (run with KLayout), and storage
       cells were audited without a loop count, so a detached tap bar would
       pass.
     - low
     - The rings rule keeps such shapes apart, and storage cells get their
       count of loops. The li1 and met1 loops of a ring are not checked,
       because the ring is one net through its diffusion either way.
     - tests/gds_audit.test rings-4; tests/audit_layouts.test.
   * - P8
     - A pin that Magic clips (as it did on a rail over an mcon stacked
       under a via1) passes both the pins rule and the LEF rule, because
       both views carry the same clipped shape.
     - medium
     - The rail and track rule of P1 catches it. dice_lat_1's mcon row now
       stops short of the rail via, and its rail pins span the full width.
     - Not built yet (plan:check:slice_audit). The recipe cases the reviewer
       asked for are in tests/gds_audit.test.
   * - P9
     - The change gave CI time as one total.
     - low
     - doc/ci.rst gives each step on two cores and on eight.
     - doc/ci.rst.

Review of the benches
---------------------

ref_lat_1, the leakage bench, the strike benches and the datasheet were
described to a reviewer that had no part in them, together with the
requirements and the plan. It read nothing else of the project. Where a row
says simulated, it ran ngspice on schematics of its own, built from the
described devices, and not on our extracted cells.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - #
     - Failing case
     - Severity
     - Fix or reason
     - Covered by
   * - B1
     - Struck near the falling edge of GATE, where the access devices still
       join the nodes to D and db, the DICE flipped at 30 fC on n1 or on db
       up to 0.2 ns before the fall (simulated).
     - high
     - The case holds on our cell. The window is measured across the fall and
       given in the datasheet, and the hardness figures are stated for
       strikes outside it. No design change here: separate data drivers for
       n1 and n3 would be weighed in the dense redraw.
     - Bench strike_window_dice_lat_1 (375 ps at tt, 425 ps at ss) with rows
       dice_lat_1_window_inside_grid, _decided, _charge and _sense, and the
       stretch row dice_lat_1_window_width, which is missed.
   * - B2
     - A strike the loop recovers from still swings Q full rail, and the
       verdict at the end of the run calls it held (simulated: 400 ps at
       129 fC).
     - high
     - The case holds: Q follows n1 alone, as the plan has it. The glitch
       width at the test charge is measured and given in the datasheet. A
       C-element output from n1 and n3 would remove it and is a change of the
       plan, not made here.
     - strike_dice_lat_1 prints q_glitch_ps (584 ps at tt, 749 ps at ss);
       tests/strike_scripts.test checks the measurement.
   * - B3
     - At least one of eight pairs flipping does not show that every struck
       net is a storage node.
     - medium
     - Every sensitive pair must flip.
     - Row dice_lat_1_pairs_all_flip (8 of 8 at tt and ss).
   * - B4
     - A bisection that never flips strikes only 250 to 499.88 fC, so a flip
       at lower charge is unseen.
     - medium
     - Every DICE case is struck on a grid from 1 to 500 fC before its
       bisection. A band between grid points is still missed.
     - Row dice_lat_1_grid_flips; tests/strike_scripts.test.
   * - B5
     - The leakage cross-check at 30 % cannot tell two states 22 % apart.
     - medium
     - The limit is 10 %. One state is checked.
     - Row dice_lat_1_leak_offsum (under 0.01 % at tt and ss).
   * - B6
     - The lone devices have no drain diffusion, so the cross-check misses
       the junction leakage that makes up about half the ss figure.
     - high
     - The lone devices take the diffusions the strip drawer gives, and the
       check is judged at tt and ss. The areas must follow a redrawn layout.
     - Row dice_lat_1_leak_offsum; make leakage-hot fails above 10 % at ff
       125 C (tests/leakage_hot.test).
   * - B7
     - Without its nodesets the kit copy settled at the other stored value,
       and the ratio to the kit reversed (simulated).
     - medium
     - The kit copy's storage nodes are read back in every state.
     - Row dice_lat_1_leak_kit_readback.
   * - B8
     - The kit figure depends on the netlist: the kit's SPICE netlist has no
       diffusion areas and reads 21.3 pW at ss against the extraction's
       35.3 pW (simulated), and the kit's tt Liberty (8.62 pW) is below our
       9.44 pW.
     - medium
     - signoff supplies the extraction of the kit's layout and drops the
       SPICE netlist, so two extracted cells are compared. make leakage-hot
       also runs dlxtp_1 from the kit's SPICE netlist, and from its
       extraction without diffusions, at tt, ss and ff, and the datasheet
       gives the extraction, the netlist and the kit's Liberty side by side.
     - doc/leakage.rst (The kit cell beside ours); tests/leakage_hot.test
       subckt, bare, same, agree and kit cases; pending row
       plan:bench:kit_spice_netlist.
   * - B9
     - The extracted ref_lat_1 needs about twice the charge of its schematic
       (12.9 against 6.96 fC) because of its sparse drawing, so the test
       charge follows the drawing.
     - low
     - A higher test charge makes the single-node row harder to pass, not
       easier. The schematic figure is quoted beside it.
     - doc/strike.rst.
   * - B10
     - How an undecided strike counts in a bisection is not stated.
     - low
     - Any undecided strike outside the window fails the bench.
     - Rows ref_lat_1_strike_decided and dice_lat_1_strike_decided.
   * - B11
     - The ff 125 C figures come from a run outside signoff, with no check
       that they are current.
     - low
     - make test runs the hot corner again and fails where doc/leakage.rst
       differs, and does the same for the datasheet.
     - leakage_hot_current and datasheets_current in tests/run.tcl;
       tests/leakage_hot.test check-1 to check-4, tests/datasheet.test
       check-1 to check-4.
   * - B12
     - The ss leakage runs at 1.8 V while the ss corner and its Liberty are
       at 1.6 V, so the two figures disagree.
     - low
     - The locked rows judge every corner at 1.8 V. The datasheet labels the
       leakage corners with their supply.
     - doc/datasheets/dice_lat_1.rst.

Found in use
------------

A clean clone run as a new user would run it found U1 and U2. U3 came from
driving the cells from kit cells.

.. list-table::
   :header-rows: 1

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run that covers it
   * - U1
     - Under a checkout path with capitals, ngspice folds the strike benches'
       ``set scripts = $ROOT/benches/strike`` to lower case, the scripts are
       not found and every strike row errors.
     - high
     - The benches set the folder with a quoted ``setcs``.
     - tests/strike_scripts.test path-1 to path-3, run from a folder named
       "Strike Scripts"; the clean-clone CI run under a path with capitals
       in doc/ci.rst.
   * - U2
     - Under a checkout path with a space, signoff's liberty check fails,
       because sta cannot take the absolute script path that signoff gives
       it.
     - low
     - None in the project, since the fault lies in the tools. .ci/run
       refuses such a path at once with the reason.
     - doc/ci.rst, Checkout paths; pending row plan:check:space_in_path.
   * - U3
     - Behind the kit's buf_1, n1 upsets dice_lat_1 below 500 fC, and
       ref_lat_1 misses a rise of D while GATE is high at ss, 1.6 V, 25 C.
     - low
     - None; the documents state both.
     - Runs named in doc/strike.rst and doc/cells.rst.

Code review of main 330a8e2
---------------------------

A reading of the landed code, with toy decks run on copies, found C1 to C5.
Repairing C1 found C6.

.. list-table::
   :header-rows: 1

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run that covers it
   * - C1
     - The characteriser's log check passes "Timestep too small" and
       "simulation(s) aborted", and a later ``meas`` answers from the part
       of the run that finished, so an aborted hold probe can pass. Three
       number tests and three formatters with different rules.
     - high
     - One log check (char/ngspice.tcl) for the characteriser, the leakage
       runner, the length study and the datasheet, one number test and one
       three-figure formatter (char/number.tcl).
     - tests/char.test log-6 to log-9 (log-9 runs a deck that aborts),
       tests/number.test, tests/leakage_hot.test abort-1; ``make char`` in
       CI.
   * - C2
     - With only the n3 source of the pair-strike bench reversed, every pair
       row still passes.
     - medium
     - ``wrong_sense`` with a max-0 row, and the forward and same-value rows
       ask for all four pairs of their kind.
     - Rows dice_lat_1_pair_strike_sense, dice_lat_1_forward_pairs_upset and
       dice_lat_1_same_value_pairs_upset; fault pair_strike_one_source.
   * - C3
     - The Verilog writes ``$hold`` with a negative limit, which IEEE 1364
       does not allow.
     - low
     - One ``$setuphold`` per data edge; a missing half or a window of no
       width stops the writer.
     - tests/verilog.test window-1 to window-7.
   * - C4
     - The pulse level of every pin, and the latch of every pulse probe, are
       taken from the first description, so a low RESET_B pulse would be
       written as rise_constraint.
     - low
     - Each pin's own description and the latch that the pin enables.
     - tests/char.test pulse-1 to pulse-8.
   * - C5
     - Figures in the docs that no run gives (leakage ratios, the supply
       factor, R3, R6 and the datasheet's search sentence).
     - medium
     - Each corrected from its run or table, which is named. The strike
       benches print their search limit, halvings and grid, and the
       datasheet quotes those.
     - tests/datasheet.test, ``make datasheets-check``.
   * - C6
     - With C1 in place, ``make char`` failed: setup and hold probes whose
       stop time lay on the grid of the 20 ps maximum step aborted at the
       stop time itself, on a last step of a few hundred ulps.
     - medium
     - Every run ends half a maximum step past its last read. No figure had
       been read past the abort, and three Liberty leakage values moved in
       their seventh digit.
     - tests/char.test tran-1; ``make char`` in CI, which now fails on any
       abort.

Review of the storage circuit change
------------------------------------

The variant study of dice_lat_1 (doc/dice_lat_1.rst, Variants) changed the
storage circuit, so the change went through a design review that read only
the requirements, the plan and a description of the chosen circuit. It gave
S1 to S15. S16 to S19 were found while building the change.

.. list-table::
   :header-rows: 1

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run that covers it
   * - S1
     - The chosen driver PMOS (hvt W 1.0 L 0.25, and DE's pfet_01v8 W 1.26
       L 0.25) leak far less in the kit's models than narrower devices, which
       looks like a fit of the models' width bins, not physics. A lone off
       hvt PMOS at L 0.25 reads 1.80 pA at W 0.42 and 0.023 pA at W 1.0 at
       tt. Scaled by width from W 0.42, the three off driver PMOS of the
       worst state would add about 31 pW at tt, three times dlxtp_1's worst
       state.
     - high
     - None in this change. The locked ratio row and the choice use the kit's
       models as signoff does; the dependence is stated in doc/dice_lat_1.rst
       and the driver sizes stay open in signoff/pending until a sizing with a
       bound that does not lean on the bins settles them.
     - benches/pmos_width_bins.sp (doc/dice_lat_1.rst, Known limits);
       signoff/pending row plan:study:driver_leakage_bins.
   * - S2
     - Nothing in CI keeps the property that each access device has a net of
       its own, and the least-charge row is only a goal.
     - high
     - A rule check on the CDL, with a planted fault that feeds MA2 from D0,
       and a hard row that no net flips below 400 fC (the first design
       flipped at 48 fC at ss through its shared DB).
     - tests/layout_rules.test access-dice_lat_1 and access-shared, fault
       access_shared; row dice_lat_1_nets_floor.
   * - S3
     - D0 and D2 are two stages from D and DB1 and DB3 one, so near GATE's
       fall n1 and n3 can take the new value while n0 and n2 keep the old
       one.
     - high
     - The timing bench of the variant study accepts a setup point only
       when Q and all four storage nodes end at the new value, with Q's delay
       pushed out by at most 10 %. The characteriser's setup is judged on Q.
     - benches/timing_dice_lat_1.sp in the variant study; signoff's arcs
       check, which works the cell at each setup and 30 % short of it.
   * - S4
     - DE feeds both D0 and D2, so a strike on DE just before GATE falls
       writes n0 and n2 together.
     - medium
     - None: while GATE is high a strike on DE is a strike on the data, as
       one on D is. The window bench strikes DE with the other data nets.
     - strike_window_dice_lat_1 (nets n0 to n3, db1, db3, d0, d2, de), row
       dice_lat_1_window_width.
   * - S5
     - The rule for the next cells names data nets only; an internal clock or
       reset net on several access or reset devices is the same fault.
     - high
     - The rule in doc/cells.rst now covers every internal data, clock and
       reset net; only pins and storage nodes reach several such devices.
     - The strike benches of dice_latr_1 and dice_df_1, listed in
       signoff/pending (plan:bench:strike_internal_nodes).
   * - S6
     - The fixed cases could pass without striking anything if a net of the
       first design were missing from this one.
     - medium
     - A db case strikes DB1 and DB3 in turn, and the deck generator stops
       on a case whose net has no stand-in. The variant study runs the same
       cases on the first design, where they flip.
     - Row dice_lat_1_fixed_strikes_run (24 runs); the fixed-case column of
       the variant table.
   * - S7
     - The worst hold state stands at 0.99 of dlxtp_1 at ss 100 C, so a
       redraw that adds diffusion can break the locked ratio row.
     - medium
     - None in this change: the dense redraw must hold the row, and the
       C-element PMOS were already lengthened to 0.35 um to reach it. DE's
       standard-threshold PMOS has its reason in doc/dice_lat_1.rst.
     - Row dice_lat_1_leakage at tt and ss; ``make leakage-hot`` at ff
       125 C.
   * - S8
     - Writes are checked at tt and ss only, and the hardest write corner may
       be fs or sf.
     - low
     - None: the specification's corners are tt and ss.
     - Row dice_lat_1_writes at tt and ss.
   * - S9
     - While Q floats (n1 and n3 disagree) charge sharing with QP or QN, or
       coupling from n1 and n3, can move Q.
     - medium
     - Measured: the single-node strikes at the test charge report Q's time
       past mid-rail.
     - strike_dice_lat_1 q_glitch_ps at tt and ss, in the datasheet.
   * - S10
     - Only the chosen circuit's schematic figures were compared; its
       extracted ones were not shown.
     - medium
     - The variant table has a row for the extracted cell from the signoff
       run.
     - doc/dice_lat_1.rst, Variants.
   * - S11
     - Q rises through two hvt PMOS at L 0.35 in series, so it is slow, at
       ss most of all.
     - medium
     - None in this change; the Liberty gives the delays and the rise is
       listed as a known limit.
     - lib/ tables; signoff's arcs check.
   * - S12
     - The nets bench strikes at one time in the hold and with two pulse
       shapes, and a band between two grid points can go unseen.
     - medium
     - The fixed cases strike 0.3 ns and 2.4 ns after GATE falls, and the
       bench prints its grid, limit and halvings. Other strike times are not
       swept.
     - strike_nets_dice_lat_1 fixed cases.
   * - S13
     - The new bench adds to the CI time.
     - medium
     - Measured on clean clones and written in doc/ci.rst.
     - doc/ci.rst.
   * - S14
     - The 55 um2 target of the dense redraw was set for a 16-device cell;
       this one has 26, with five wide PMOS.
     - medium
     - None in this change; the dense redraw measures it against the row.
     - signoff/pending (dense redraw).
   * - S15
     - The pair-distance audit counts storage drains only, but a data net
       pulled below ground acts on its node, so its driver's n+ drain belongs
       with that node.
     - low
     - Each driver NMOS sits in its node's half today; an audit of that is
       left for the dense generator.
     - signoff/pending row plan:check:data_net_halves.
   * - S16
     - The first dice_lat_1 could not write a 1 from the kit's inv_1: its two
       access devices on D pulled D down to about 0.4 V, below the switching
       point of its DB inverter.
     - high
     - Each access device has its own driver, so D only drives gates.
     - Row dice_lat_1_writes (D ideal and from inv_1, both values, tt and ss).
   * - S17
     - The strike decks wrote the cell with a 0.4 ns GATE pulse, below the
       chosen cell's least GATE width at ss (0.64 ns), and checked the write
       before its Q had risen, so at ss every run storing 1 read unwritten.
     - high
     - GATE is high for 1.0 ns, and the strike comes 0.97 ns after its fall,
       in every strike deck; the window deck holds GATE until 3 ns.
     - Rows dice_lat_1_strike_decided, dice_lat_1_window_decided and
       dice_lat_1_nets_decided at ss.
   * - S18
     - A strike on a p+ only net (QP) pushed toward ground, or on an n+ only
       net (QN) pushed up, is no strike a particle can make, and in the
       three-access variant it flipped the cell at 711 fC at tt through QP.
     - medium
     - The nets bench pushes a net up only if it has a p+ diffusion and down
       only if it has an n+ one, from the CDL's devices.
     - tests/strike_scripts.test nets-20 to nets-24.
   * - S19
     - In the nets bench the down case of a net at 0 struck the last net of
       the list, because the verdict script reused the loop variable.
     - high
     - The entry is kept under its own name; found by the script tests before
       any figure was used.
     - tests/strike_scripts.test nets-10.

CI budget repair
----------------

Cutting the strike benches to the CI budget (doc/ci.rst) changed how their
runs start and which charges and strike times they strike. These were found
while making the change and measuring it on the committed cells.

.. list-table::
   :header-rows: 1

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run that covers it
   * - T1
     - The nets figures depended on the order of the runs. Each run took its
       own operating point, in which the C-element stack node that floats in
       the held state lands on a level set by the runs before. With the top
       of the grid struck first, n1 and n3 at 0 pushed up flipped at 495 fC
       at tt in place of 570 fC, every parameter of the run the same.
     - medium
     - Every net is clamped at the start of a run. One write per stored
       value, from the opposite value, gives the state every strike of that
       value starts from.
     - The nets bench with its pulse falls in the other order gave the same
       128 charges at tt (doc/strike.rst, Held start); tests/strike_scripts.test
       clamp and held cases.
   * - T2
     - A search that leaves a case at its limit when the top of its grid holds
       misses a case that upsets lower down but not at the top.
     - medium
     - A study that struck every point of every grid found no such case on
       the extracted cell or on the first dice_lat_1's schematic, at tt and
       ss (400 net cases, 32 storage-node cases).
     - doc/strike.rst, Search shortcuts; tests/strike_scripts.test top-first
       cases.
   * - T3
     - The window deck strikes every 100 ps first, so a window narrower than
       100 ps between two of those times is not seen.
     - medium
     - None: the first dice_lat_1's windows were 375 ps and 425 ps wide, and
       a window of 100 ps or more is found whole at 25 ps. The limit is
       written in doc/strike.rst.
     - tests/strike_scripts.test window cases, one of them the miss.
   * - T4
     - The fixed cases struck 0.3 ns after GATE's fall read unwritten at ss
       once the write started from the opposite value, because Q had not
       settled by then.
     - medium
     - Each fixed case starts from the held state of its stored value and
       writes the same value again, as the first cell's runs did.
     - Row dice_lat_1_nets_decided at ss.
   * - T5
     - A bench whose source pushes the wrong way or is far off its charge
       spent minutes before its sense or charge row failed, in every fault
       that plants such a source.
     - low
     - run.ctl ends the session at the first such run, printing the sense and
       charge tallies, so every other row of the bench fails for want of a
       figure.
     - Faults strike_double, strike_sense and nets_strike_sense;
       tests/strike_scripts.test stop cases.
