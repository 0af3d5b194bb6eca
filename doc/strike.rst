Strike benches
==============

The strike benches show how much collected charge a storage node can take
before the stored bit is lost. A strike is a double-exponential current pulse
(rise 5 ps, fall 50 ps) between a storage node and VGND. A node at 1 is pulled
toward VGND and a node at 0 toward VPWR, which are the two ways a particle
strike on a drain can push it. signoff runs the benches on the extracted
netlists at tt (1.8 V, 25 C) and ss (1.6 V, 100 C).

Each run writes the bit with one GATE pulse (0.12 to 0.52 ns), holds with GATE
low, strikes at 1.5 ns and ends 5 ns later. The verdict is taken at the end:

- flipped: Q ends within 10 % of vdd of the opposite rail;
- held: Q and every storage node end within 10 % of their written levels;
- undecided: anything else, or a cell that was not written before the strike.

Near its critical charge the reference latch regenerates slowly, with a time
constant of about 0.47 ns at ss and 0.22 ns at tt, so the settle time is more
than twice the slowest decision seen in the searches (2.24 ns at ss). A settle
of 10 ns gave the same figures in both benches at both corners. The time step
is 5 ps, at which the integrated pulse is within 0.4 % of the named charge and
every critical charge is equal to, or one bisection step below, its value at
a 1 ps step.

Benches
-------

.. list-table::
   :header-rows: 1

   * - Bench
     - Does
     - Prints
   * - strike_ref_lat_1
     - bisects the charge between 0 and 500 fC in 12 halvings for n0 and n1
       of ref_lat_1 and each stored value
     - ``qcrit_NODE_storedVALUE_fc`` and ``flipped_NODE_storedVALUE`` per
       case, the least as ``qcrit_fc`` with ``flipped``
   * - strike_dice_lat_1
     - bisects ref_lat_1 as above, strikes every node of dice_lat_1 at each
       stored value at the test charge (10 times the reference's least),
       bisects every node of dice_lat_1 the same way, and strikes both nodes
       of each sensitive pair together at the test charge
     - ``ref_qcrit_fc``, ``test_charge_fc``, ``flips_at_test``, the DICE
       cases and least, ``two_node_flips``

The sensitive pairs are the same-value pairs (n0 with n2, n1 with n3) and the
forward pairs, node k at 0 pushed up together with node k+1 at 1 pushed down.
Each stored value has two of each, so eight pairs are struck.

A case that did not flip anywhere in the search prints the search limit with
``flipped = 0``, and the datasheet gives it as "no flip up to 500 fC". With 12
halvings the highest charge struck is 499.88 fC.

Every run also checks itself. The current of every strike source is
integrated and must equal the charge the deck names for the struck nodes (and
zero for the others) within 2 %, and each struck node must first move toward
the rail it is pushed to. Both benches print the worst as
``charge_error_pct``, ``wrong_sense`` and ``undecided``, which rows of
signoff/purlin.toml hold at 2 %, 0 and 0. The faults strike_double (pulse
amplitude doubled) and strike_sense (sources of dice_lat_1 pushing the wrong
way) must fail those rows.

Shared scripts
--------------

The bisection and the verdict are written once, in benches/strike/search.ctl
and benches/strike/run.ctl, and each deck sources them from ``$ROOT``, which
signoff replaces with the project's root. The first line of each script is
``*ng_script``, which makes ngspice run the file as commands on the loaded
circuit; without it, ngspice reads the file as a netlist of its own and the
circuit is replaced. ngspice loop variables are global, so the scripts loop
with names that no caller uses. tests/strike_scripts.test runs both scripts
on a made-up cell of sources, with cases just past each limit.

Results
-------

From ``signoff run signoff/purlin.toml`` at commit "Strike benches of
ref_lat_1 and dice_lat_1, datasheet generator, and the DICE rewire fault":

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
   * - ref_lat_1 least critical charge (fC)
     - 12.9
     - 11.1
   * - test charge (fC)
     - 129
     - 111
   * - dice_lat_1 single-node flips at the test charge (of 8)
     - 0
     - 0
   * - dice_lat_1 critical charge, every node and stored value
     - no flip up to 500 fC
     - no flip up to 500 fC
   * - dice_lat_1 two-node flips at the test charge (of 8)
     - 8
     - 8
   * - worst charge error (%)
     - 0.41
     - 0.40

On its schematic, without the extracted wiring capacitance, ref_lat_1 needs
about half these charges: 6.96 fC at tt and 5.74 fC at ss (``signoff sim
signoff/purlin.toml strike_ref_lat_1 --schematic`` at the same commit). The
per-case figures are in doc/datasheets/dice_lat_1.rst.

The fault dice_rewired gates the n2 pull-down by n1 instead of n3, in layout
and CDL together, so LVS passes and n1 and n2 become a plain cross-coupled
pair. On a copy with the patch applied and its layout drawn again, ``signoff
sim signoff/purlin.toml strike_dice_lat_1`` gave three single-node flips at
the test charge at tt and at ss (least critical charge 22.5 fC and 16.8 fC),
and signoff's faults check finds the locked row dice_lat_1_single_node
failing.

Limits
------

- A bisection point that lands within a few thousandths of a femtocoulomb of
  the reference's threshold can still be undecided after 5 ns, which fails
  the row. The points are fixed, so a given netlist either does this every
  time or never.
- The DICE bench simulates both cells in every run, because ngspice cannot
  drop an instance between runs; it takes about 32 s a corner against 4.5 s
  for the reference bench alone.
