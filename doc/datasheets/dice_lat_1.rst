.. Written by tclsh doc/datasheet.tcl dice_lat_1
   from the runs named under Runs. Change the generator or its inputs, not this page.

dice_lat_1 datasheet
====================

dice_lat_1 is a DICE latch, transparent while GATE is high and holding while
GATE is low. Its bit is stored on four nodes (n0 to n3), and a charge
collected on any one of them is restored by the other three.

Area
----

.. list-table:: Area (um2)
   :header-rows: 1

   * - dice_lat_1
     - dlxtp_1
     - Ratio
   * - 125
     - 15.0
     - 8.32

The area of dice_lat_1 is signoff's figure for the drawn extent, and that of
dlxtp_1 is the area in the kit's Liberty.

Hold leakage
------------

Leakage is the power drawn from the supplies while the cell holds (GATE low),
for each combination of D and Q. The deck leak_dice_lat_1 simulates dice_lat_1
and the kit's sky130_fd_sc_hd__dlxtp_1 side by side at 1.8 V, with the corners
tt at 25 C, ss at 100 C and ff at 125 C. The kit's Liberty is quoted at tt
(sky130_fd_sc_hd__tt_025C_1v80.lib). It has no corner of the same process,
temperature and supply for ss at 100 C and ff at 125 C.

.. list-table:: Hold leakage (pW)
   :header-rows: 1

   * - Corner
     - D
     - Q
     - dice_lat_1
     - dlxtp_1, same deck
     - dlxtp_1, kit Liberty
   * - tt, 25 C, 1.8 V
     - 0
     - 0
     - 7.38
     - 9.83
     - 7.16
   * - tt, 25 C, 1.8 V
     - 0
     - 1
     - 4.16
     - 5.76
     - 7.57
   * - tt, 25 C, 1.8 V
     - 1
     - 0
     - 9.44
     - 12.4
     - 8.62
   * - tt, 25 C, 1.8 V
     - 1
     - 1
     - 6.18
     - 8.22
     - 8.41
   * - ss, 100 C, 1.8 V
     - 0
     - 0
     - 23.1
     - 31.4
     - no corner
   * - ss, 100 C, 1.8 V
     - 0
     - 1
     - 19.5
     - 28.0
     - no corner
   * - ss, 100 C, 1.8 V
     - 1
     - 0
     - 26.2
     - 35.3
     - no corner
   * - ss, 100 C, 1.8 V
     - 1
     - 1
     - 21.7
     - 31.7
     - no corner
   * - ff, 125 C, 1.8 V
     - 0
     - 0
     - 214
     - 2990
     - no corner
   * - ff, 125 C, 1.8 V
     - 0
     - 1
     - 251
     - 3590
     - no corner
   * - ff, 125 C, 1.8 V
     - 1
     - 0
     - 276
     - 3900
     - no corner
   * - ff, 125 C, 1.8 V
     - 1
     - 1
     - 161
     - 3800
     - no corner

.. list-table:: Worst hold state (pW)
   :header-rows: 1

   * - Corner
     - dice_lat_1
     - dlxtp_1, same deck
     - Ratio to dlxtp_1
     - dlxtp_1, kit Liberty
   * - tt, 25 C, 1.8 V
     - 9.44
     - 12.4
     - 0.764
     - 8.62
   * - ss, 100 C, 1.8 V
     - 26.2
     - 35.3
     - 0.743
     - no corner
   * - ff, 125 C, 1.8 V
     - 276
     - 3900
     - 0.0706
     - no corner

Critical charge
---------------

Each storage node is struck with a current pulse while the cell holds, and the
least charge that flips the stored bit is found by bisection between 0 and 500
fC in 12 steps. Before each bisection, every case of dice_lat_1 is also struck
at 1, 2, 5, 10, 20, 50, 100, 200 and 500 fC, because a bisection that never
flips strikes only the upper half of the range. A case that held at every
charge of the search is shown as no flip up to 500 fC. The bench's flag for
each case (flipped_NODE_storedVALUE) decides this. The grid found no flip at
tt and ss.

.. list-table:: Critical charge of dice_lat_1 (fC)
   :header-rows: 1

   * - Node
     - Stored
     - tt, 25 C, 1.8 V
     - ss, 100 C, 1.6 V
   * - n0
     - 0
     - no flip up to 500 fC
     - no flip up to 500 fC
   * - n0
     - 1
     - no flip up to 500 fC
     - no flip up to 500 fC
   * - n1
     - 0
     - no flip up to 500 fC
     - no flip up to 500 fC
   * - n1
     - 1
     - no flip up to 500 fC
     - no flip up to 500 fC
   * - n2
     - 0
     - no flip up to 500 fC
     - no flip up to 500 fC
   * - n2
     - 1
     - no flip up to 500 fC
     - no flip up to 500 fC
   * - n3
     - 0
     - no flip up to 500 fC
     - no flip up to 500 fC
   * - n3
     - 1
     - no flip up to 500 fC
     - no flip up to 500 fC
   * - least
     - either
     - no flip up to 500 fC
     - no flip up to 500 fC

.. list-table:: Critical charge of ref_lat_1 (fC)
   :header-rows: 1

   * - Node
     - Stored
     - tt, 25 C, 1.8 V
     - ss, 100 C, 1.6 V
   * - n0
     - 0
     - 22.3
     - 16.4
   * - n0
     - 1
     - 12.9
     - 11.1
   * - n1
     - 0
     - 16.0
     - 13.5
   * - n1
     - 1
     - 25.4
     - 19.2
   * - least
     - either
     - 12.9
     - 11.1

Every storage node of dice_lat_1 is then struck at the test charge, 10 times
the least critical charge of ref_lat_1, and each pair of nodes that can upset
the cell together is struck at the same charge. Signoff requires no
single-node flip, and every such pair to flip, which shows that the test
charge is large enough to upset the cell and that every struck net is a
storage node.

.. list-table:: Strikes at the test charge
   :header-rows: 1

   * - Corner
     - ref_lat_1 least (fC)
     - Test charge (fC)
     - Single-node flips
     - Two-node flips
   * - tt, 25 C, 1.8 V
     - 12.9
     - 129
     - 0
     - 8
   * - ss, 100 C, 1.6 V
     - 11.1
     - 111
     - 0
     - 8

Q is buffered from n1 alone, so a strike that the cell recovers from can still
drive Q to the wrong side of mid-rail for a while. The figure is the time that
Q spends past mid-rail on the wrong side after a single-node strike at the
test charge, the worst of both stored values. A Q that never comes back counts
to the end of the run. No limit applies to this figure.

.. list-table:: Q glitch at the test charge (ps)
   :header-rows: 1

   * - Struck node
     - tt, 25 C, 1.8 V
     - ss, 100 C, 1.6 V
   * - n0
     - 0
     - 0
   * - n1
     - 584
     - 749
   * - n2
     - 378
     - 444
   * - n3
     - 0
     - 0
   * - worst
     - 584
     - 749

Strike window
-------------

Near the falling edge of GATE the access devices still tie the storage nodes
to D and db, so one strike can disturb two nodes of the same value at once.
The deck strike_window_dice_lat_1 strikes n0, n1, n2, n3 and db at the test
charge, with each stored value, every 25 ps from 575 ps before to 75 ps after
the 50 % point of GATE's fall. A strike time belongs to the window when the
cell did not hold afterwards, flipped or left undecided. The width spans the
first to the last such time of one case, and the latest time is given from the
50 % point, negative before it. Upsets came from n1 with 0 stored, n3 with 0
stored and db with 0 stored.

.. list-table:: Strike window at the test charge
   :header-rows: 1

   * - Corner
     - Test charge (fC)
     - Width (ps)
     - Latest upset (ps)
     - Upset strikes
   * - tt, 25 C, 1.8 V
     - 129
     - 375
     - -50
     - 42
   * - ss, 100 C, 1.6 V
     - 111
     - 425
     - -50
     - 44

The critical charges, the strikes at the test charge and the Q glitch above
hold for strikes outside this window, with a clean GATE.

Pair separation
---------------

The layout keeps apart the two nodes of every pair that can upset the cell
together. The figure is the least distance between the drains of any such
pair, measured on the GDS.

.. list-table:: Pair separation (um)
   :header-rows: 1

   * - Figure
     - Value
   * - Least distance between the nodes of a pair
     - 3.60

Runs
----

The figures come from these runs, made at the commit "Strike window across
GATE's fall, Q glitch width, charge grid before each DICE bisection, and make
test holds the datasheet to the last runs".

.. list-table:: Runs
   :header-rows: 1

   * - Figures
     - Run
   * - Area, hold leakage at tt and ss, critical charges, strikes and strike window
     - ``signoff run signoff/purlin.toml`` (signoff 1.6c, verdict OPEN)
   * - Hold leakage at ff, 125 C
     - ``make leakage-hot``
   * - dlxtp_1 area and Liberty leakage
     - the kit's Liberty, sky130_fd_sc_hd__tt_025C_1v80.lib
   * - Pair separation
     - ``$PYTHON_EXE tools/pair_separation.py build/gds/dice_lat_1.gds dice_lat_1``
