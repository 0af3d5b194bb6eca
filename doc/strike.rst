Strike benches
==============

The strike benches show how much collected charge a storage node, or any
other net of the cell, can take before the stored bit is lost. A strike is a
double-exponential current pulse (rise 5 ps, fall 50 ps) between a net and
VGND. A node at 1 is pulled toward VGND and a node at 0 toward VPWR, which are
the two ways a particle strike on a drain can push it. signoff runs the
benches on the extracted netlists at tt (1.8 V, 25 C) and ss (1.6 V, 100 C).
GATE comes from an ideal source in every deck.

A run of the reference, DICE and critical-charge decks writes the bit with
one GATE pulse, high from 0.12 to 1.12 ns with its fall done at 1.14 ns, then
holds with GATE low. The strike comes at 2.1 ns, 0.97 ns after the 50 % point
of GATE's fall, and the run ends 5 ns later. The pulse is longer than
dice_lat_1's least GATE width at ss (0.64 ns), and Q has risen within 1.6 ns
of GATE rising at ss, so the write is complete before it is checked. The
window and nets decks write once for each stored value and start their runs
from the state that write leaves (Held start, below), and the pair deck keeps
its own timing. The verdict is taken at the end:

- flipped: Q ends within 10 % of vdd of the opposite rail;
- held: Q and every checked net end within 10 % of their written levels;
- undecided: anything else, or a cell that was not written before the strike.

The checked nets are the storage nodes, and in the window deck also the data
nets it strikes.

Every run also times how long Q stays past mid-rail on the wrong side from
the strike on, with each crossing placed by linear interpolation within its
time step. A Q that never comes back counts to the end of the run, so a flip
shows as nearly the whole settle.

Near its critical charge the reference latch regenerates slowly, with a time
constant of about 0.47 ns at ss and 0.22 ns at tt, so the settle time is more
than twice the slowest decision seen in the searches (2.24 ns at ss). A settle
of 10 ns gave the same figures in both benches at both corners. The time step
is 5 ps, at which the integrated pulse is within 0.53 % of the named charge in
every bench that uses it (Results) and every critical charge is equal to, or
one bisection step below, its value at a 1 ps step.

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
     - bisects ref_lat_1 for its least critical charge, strikes every node of
       dice_lat_1 at each stored value at the test charge (10 times the
       reference's least), and strikes both nodes of each sensitive pair
       together at the test charge
     - ``ref_qcrit_fc``, ``test_charge_fc``, ``flips_at_test``,
       ``q_glitch_NODE_ps`` and ``q_glitch_ps``, ``two_node_flips``
   * - qcrit_dice_lat_1
     - strikes every node of dice_lat_1 at each stored value at 500 fC, and
       a case that flips there on the charge grid, and then bisects it as
       strike_ref_lat_1 does
     - the DICE cases and least, ``grid_flips``
   * - strike_window_dice_lat_1
     - bisects ref_lat_1 for its least, then strikes n0 to n3 and the data
       nets db1, db3, d0, d2 and de of dice_lat_1 at the test charge with
       each stored value, at strike times across the falling edge of GATE
     - ``ref_qcrit_fc``, ``test_charge_fc``, the window of each case, its
       widest and latest, and the counts listed under Strike window
   * - strike_nets_dice_lat_1
     - strikes every net of dice_lat_1 but the supplies and Q while the
       latch holds, at 2 pC, and where that upsets the cell on a charge grid
       and then by bisection, and the fixed cases that upset the first
       dice_lat_1
     - the critical charge of each case and the least as ``nets_qcrit_fc``,
       the counts listed under Strikes on every net, ``fixed_flips`` and
       ``fixed_runs``
   * - pair_strike_dice_lat_1
     - strikes two storage nodes of dice_lat_1 together at 150 fC each, every
       adjacent and same-value pair with each stored value
     - the flips of each kind of pair and the counts listed under Pair
       strikes

The sensitive pairs are the same-value pairs (n0 with n2, n1 with n3) and the
forward pairs, node k at 0 pushed up together with node k+1 at 1 pushed down.
Each stored value has two of each, so eight pairs are struck.

A case that did not flip anywhere in the search prints the search limit with
``flipped = 0``, and the datasheet gives it as "no flip up to 500 fC". With 12
halvings the highest charge struck is 499.88 fC.

A bisection that never flips strikes only 250 to 499.88 fC, so a flip at a
lower charge would go unseen. The critical-charge deck therefore strikes every
case at 500 fC first. A case that holds there is taken to hold at every lower
charge and ends at the limit. A case that flips there is struck at 1, 2, 5,
10, 20, 50, 100, 200 and 500 fC before its bisection, and the flips are
printed as ``grid_flips``, which a row holds at 0. The rule rests on a case
that holds at the top of its grid holding everywhere below it, which held in
every case of a whole-grid study of the extracted cell and of the first
dice_lat_1's schematic, where low charges do flip (Search shortcuts, below).
The grid's runs end 2.5 ns after the strike instead of 5 ns to keep the deck
short. The DICE settles well within that at ss, and a run cut short before
the cell settles ends undecided or as a flip, both of which fail the bench.

The DICE and window decks need only the reference's least charge, so they
bisect its first case in full and strike every later case once, one
bisection step (0.12 fC) below the least so far. A case's own bisection can
end below that least only if the case flips there, so only such a case is
bisected, and the least is the one a bisection of every case gives. These
decks print no per-case charge of the reference, which strike_ref_lat_1
gives.

The least case of the reference is n0 with 1 stored at tt and ss, so these
decks search that stored value first, and the other cases are struck once
each. The order changes only the number of runs, not the least.

Every case of the reference flips below 31.25 fC, the limit over 16, at tt
and ss, so the reference searches strike each case at 31.25 fC first. A case
that flips there would have flipped at the first four midpoints of its
bisection too, so eight halvings below 31.25 fC end where the twelve would
have, at the same 0.12 fC step. A case that held there would be bisected in
full.

Q comes from a C-element of n1 and n3 (doc/dice_lat_1.rst), so while the
loop restores one struck node Q floats on its own capacitance instead of
being driven to the wrong rail. Charge sharing with the stack nodes, or
coupling from n1 and n3, can still move it. The DICE deck keeps the worst
time past mid-rail of each node at the test charge over both stored values
(``q_glitch_NODE_ps``) and the worst over the nodes (``q_glitch_ps``). It is
a figure for the datasheet, and no row limits it.

Every run also checks itself. The current of every strike source is
integrated and must equal the charge the deck names for the struck nets (and
zero for the others) within 2 %. Over the first 50 ps of the strike, each
struck net must also move further the way it is pushed than against it. One
early sample is not enough, because a net held hard by its driver moves by
microvolts at 1 fC and that sample can lie on either side of its drift.
Every bench prints the worst as ``charge_error_pct``, ``wrong_sense`` and
``undecided``, which rows of signoff/purlin.toml hold at 2 %, 0 and 0. The
faults strike_double (pulse amplitude doubled) and strike_sense (sources of
dice_lat_1 pushing the wrong way) must fail those rows.

Strike window
-------------

While GATE is high the access devices tie each storage node to its data net
(n0 to d0, n1 to db1, n2 to d2, n3 to db3). A strike on a node or a data net
just before GATE closes can be written into the cell before the loop
recovers, and the wrong value is then kept. In the first dice_lat_1, whose n1
and n3 access devices shared one db net, a strike on one node pulled its
same-value partner along through db. A strike on de, which feeds both d0 and
d2, acts while GATE is high as a strike on the data does.

The deck strike_window_dice_lat_1 finds the reference's least charge for the
test charge as the DICE deck does. For each stored value it then writes the
cell with GATE held high until 3 ns, so that the write and Q have settled,
and takes the state of every net at 2.3 ns. Each window run starts from that
state with GATE high and lets GATE fall at 0.7 ns, which is the last 0.7 ns
of the write run. It strikes n0 to n3 and the data nets db1, db3, d0, d2 and
de at the test charge with each stored value. The grid of 27 strike times
lies 25 ps apart, from 575 ps before to 75 ps after the 50 % point of GATE's
fall. The span was chosen from a scan of the first dice_lat_1 at 10 ps steps,
which upset from 0.46 ns to 0.04 ns before the 50 % point at tt and ss and
held from there to 0.3 ns after it, so that several strike times that held
lay beyond either end.

Each case is struck first at every fourth time of the grid (100 ps apart) and
at its last time, seven times in all. Where one of those upsets, the case is
also struck at every time less than 100 ps from it. A window of 100 ps or
more is therefore found whole, with the same width, latest time and upsets as
a strike at every time would give, but a window of three times or fewer that
lies between two of the coarse times is not seen. The first dice_lat_1 had a
window of 375 ps at tt and 425 ps at ss. Window runs end 2.5 ns after the
strike, as the grid runs of the critical-charge search do. A run still
undecided then counts as an upset and widens the window. With runs ending
1.5 ns after the strike, 22 runs at ss were still undecided and made a window
of 325 ps that the cell does not have (``signoff sim`` at ss of a copy at
commit "Strike benches within the CI budget ..." with that settle).

A strike time belongs to the window when the cell did not hold: it flipped, or
it was left undecided after a good write. A strike at the closing edge can
leave the cell metastable for longer than the settle, and such a run counts as
an upset (``window_undecided``) rather than voiding the bench. Every run checks
the write at the earliest strike time of the grid, because the falling edge of
GATE itself pulls the nodes and data nets off their levels for a while.

The deck prints, per case, ``window_NET_storedVALUE_ps`` (first to last upset
as grid points times the step, 0 when none) and
``window_latest_NET_storedVALUE_ps`` (the latest upset from the 50 % point,
negative before it, one step before the grid when none). It also prints the
widest as ``window_ps``, the latest as ``window_latest_ps``, ``window_upsets``,
``window_undecided``, ``window_edge_upsets`` (upsets at the first or last strike
time, where the window may reach past the grid), the grid as
``window_from_ps``, ``window_step_ps``, ``window_points`` and
``window_coarse`` (4), the runs struck as ``window_runs``, and
``undecided``, ``wrong_sense`` and ``charge_error_pct`` as the other benches do.
The critical charges, the strikes at the test charge and the Q glitch hold
only for strikes outside this window.

Pair strikes
------------

The deck pair_strike_dice_lat_1 strikes two storage nodes of dice_lat_1 at
once, 150 fC on each, with every node pushed away from its stored level. It
covers the four adjacent pairs (node k with node k+1) and the two same-value
pairs for each stored value, twelve cases in all. An adjacent pair is forward
when node k is at 0 and node k+1 at 1, so each stored value has two forward
and two reverse pairs. The deck has its own verdict and does not source
run.ctl. It writes the bit while GATE is high (0.12 to 0.92 ns), strikes at
1.5 ns, runs 2 ns past the strike at a 5 ps step and judges the storage nodes
alone. At a 1 ps step every case gave the same verdict at tt and ss. A case
flips when all four nodes end within 10 % of vdd of the opposite level and
holds when all four end at their written levels. Anything else, or a
cell that was not written before the strike, is undecided.

The deck checks itself much as the other benches do, with a first-move test of
its own. ``wrong_sense`` counts struck nodes that have not moved toward the
rail they are pushed to by the first point 10 ps into the strike, and
``charge_error_pct`` compares the integrated current of every source with 150
fC on a struck node and zero elsewhere. As in run.ctl, the charge check
compares magnitudes, so a source that pushes the wrong way shows up in
``wrong_sense`` and not as a charge error.

.. list-table::
   :header-rows: 1

   * - Figure
     - Row
     - Bound
   * - ``adjacent_forward_flips``
     - dice_lat_1_forward_pairs_upset
     - at least 4
   * - ``adjacent_reverse_flips``
     - dice_lat_1_reverse_pairs_hold
     - 0
   * - ``same_value_flips``
     - dice_lat_1_same_value_pairs_upset
     - at least 4
   * - ``undecided``
     - dice_lat_1_pair_strike_decided
     - 0
   * - ``wrong_sense``
     - dice_lat_1_pair_strike_sense
     - 0
   * - ``charge_error_pct``
     - dice_lat_1_pair_strike_charge
     - 2 %

The deck also prints the forward flips of each stored value
(``adjacent_forward_flips_stored0`` and ``adjacent_forward_flips_stored1``)
and the number of cases of each kind. The forward and same-value rows ask
for every pair of their kind, because one reversed source stops only the
pairs that contain its node. The fault pair_strike_one_source reverses the n3
source alone, so n3 moves the wrong way in all six of its cases and the pairs
(n2, n3) with 0 stored and (n3, n0) with 1 stored recover. It must fail the
sense row and the forward row. pair_strike_sense reverses all four sources and
must fail the forward row, and pair_strike_double doubles the pulse amplitude
and must fail the charge row.

At main 4ba610b, on the first dice_lat_1, the bench with the n3 source
reversed (as the faults check of ``signoff run signoff/purlin.toml`` runs it)
gave 6 wrong first moves, one forward flip for each stored value and two
same-value flips of four at both corners. The figures of the current cell are
under Results.

Strikes on every net
--------------------

The deck strike_nets_dice_lat_1 strikes every net of dice_lat_1 but the
supplies and Q while the latch holds: the storage nodes n0 to n3, the data
nets db1, db3, d0, d2 and de, the C-element stack nodes qp and qn, and the pin
D. D is driven through 5 kOhm, as from a small driver, so a strike can move
it. For each stored value and level of D one run writes the cell as in the
other decks, from the opposite stored value, with D at the stored value, and
D moves to the case's level 0.27 ns after GATE has closed. Every strike of
those cases then starts from the state that run leaves at 2.1 ns (Held start,
below) and comes 50 ps into the run.

Each case is one net, stored value, level of D and pulse fall (50 ps or
200 ps). The write run gives the level of every net at the strike time. A net at 1 is pushed down, and a net at 0 is pushed up and also down
below ground, where a data net opens the access device it feeds while GATE
is low. A strike pushes an n+ diffusion down and a p+ diffusion up, so a net
is pushed up only if it has a p+ diffusion and down only if it has an n+ one,
as the CDL gives them. qp therefore never goes down and qn never up, and D
counts as both, for its driver. This gives 128 cases.

Each case is struck at 2000 fC first. A case that holds there gets the
limit, 2000 fC, as it did when it held on the whole grid, because a case that
holds at the top of its grid held at every lower point in the whole-grid
study (Search shortcuts, below). A case that upsets there is struck at 1, 2,
5, 10, 20, 50, 100, 200, 500 and 1000 fC until it first upsets, and then
bisected in 6 halvings between that point and the one below it. The grid's
runs end 2.5 ns after the strike and the halvings 5 ns after it. The verdict checks Q and the storage nodes. A run that follows a
good write and ends undecided counts as an upset, because near its critical
charge the cell can take longer to decide than any settle, and it is counted
in ``nets_undecided``, not ``undecided``.

The deck then runs the 14 fixed cases of
tests/cases/strike_nets/fixed_cases.txt. They are the strikes that upset the
first dice_lat_1, with a pulse of 5 ps rise and 200 ps fall, 0.3, 1.7 or 2.4
ns after the 50 % point of GATE's fall. Each starts from the held state of its
stored value and level and writes the same value again, so the strike comes
after a GATE pulse as in the first cell's runs. A db case strikes db1 and db3
in turn, the nets that stand in for the first cell's db, so the cases make 24
runs.

The deck prints ``qcrit_NET_storedVALUE_dLEVEL_DIRECTION_fallPS_fc`` for each
case and the least over the cases as ``nets_qcrit_fc``, with its case on the
line ``least critical charge:`` and as ``least_on_NET``. It also prints
``nets_cases``, ``nets_flipped_cases``, ``nets_undecided``,
``nets_search_limit_fc``, ``nets_halvings`` and ``nets_write_misses`` (Q and
storage nodes that a write run left off their levels, which also count as
``undecided``), and for the fixed cases
``fixed_NAME_NET_flipped``, ``fixed_flips`` and ``fixed_runs``.

.. list-table::
   :header-rows: 1

   * - Figure
     - Row
     - Bound
   * - ``nets_qcrit_fc``
     - dice_lat_1_nets_least_charge (stretch)
     - at least 2000 fC
   * - ``nets_qcrit_fc``
     - dice_lat_1_nets_floor
     - at least 400 fC
   * - ``nets_cases``
     - dice_lat_1_nets_cases
     - at least 128
   * - ``undecided``
     - dice_lat_1_nets_decided
     - 0
   * - ``wrong_sense``
     - dice_lat_1_nets_sense
     - 0
   * - ``charge_error_pct``
     - dice_lat_1_nets_charge
     - 2 %
   * - ``fixed_flips``
     - dice_lat_1_fixed_strikes_hold
     - 0
   * - ``fixed_runs``
     - dice_lat_1_fixed_strikes_run
     - at least 24

The floor is more than three times the test charge. A data net shared by two
access devices would fall far below it, as the first dice_lat_1 did at 48 fC
at ss on its schematic (doc/dice_lat_1.rst, Variants). The fault
nets_strike_sense reverses the db1 source and must fail the sense row.
nets_not_below_ground never pushes a net at 0 below ground. It is caught by
the case count of the same search on the made-up cell of
tests/strike_scripts.test (nets-9), which takes seconds, where running the
bench again would take about a minute a corner.

Held start
----------

The window and nets decks make one write run for each stored value (and, in
the nets deck, level of D and pulse fall) and start every strike run from the
state it leaves, which saves the write in each of their runs. The deck clamps
every net of the cell at the start of a run with ``.ic``. For the write run
the storage nodes and Q are clamped at the opposite stored value and every
other net at 0, so the write changes the stored value. Its state at the
strike time is then the clamp of every run that follows, and those runs keep
GATE low (in the window deck, high until its fall) with D at its level.

Between two writes only the strike sources change, so the window and nets
decks reset the circuit once into the held state and set the sources of
each strike with ``alter``. A reset reads the whole model library again, which
took about 0.05 s, as long as a short run. Before the first strike of a held
state each source is read back with a push up at 1 fC, and every strike keeps
the sign, scale and time constants the deck gives that source, so a source
the deck reverses or doubles is still caught by the sense and charge rows.
The nets bench at tt gave the same 128 charges with it (``signoff sim`` at
commit "Strike runs after a held write keep the circuit ...") as without it
(at commit "Strike benches within the CI budget ...").

Every net is clamped because the C-element's stack nodes float in the held
state (qn with 1 stored, qp with 0), and their level at the strike, set by
the write, moves the critical charge of n1 and n3. Before the clamp each run
took its own operating point, whose floating node depended on the runs before
it. Struck in another order (the top of the grid first), the same extracted
cell at tt gave 495 fC in place of 570 fC for n1 and n3 at 0 pushed up, with
every parameter of the run the same, and the operating point had put qp
0.2 V lower at the strike. That was ngspice on signoff's tt deck of main
ce4a9b9, with a copy of nets.ctl that struck the top of the grid first. With
the clamp the order no longer matters: with the two pulse falls taken in the
other order, all 128 case charges at tt came out the same (``signoff sim``
of a copy of the deck at commit "Strike benches within the CI budget ...").

Search shortcuts
----------------

The nets and critical-charge searches strike the top of their grid first and
leave a case that holds there at the limit. That rests on a case that holds at
the top of its grid holding at every lower point too. We checked it on a copy
of the two decks that strikes every point of the grid in every case, on the
extracted dice_lat_1 and on the schematic of the first dice_lat_1 (variant
shared_db, where a strike on db upsets the cell at low charge), at tt and ss
(``signoff sim`` of signoff/purlin.toml and of
signoff/dice_lat_1_variants.toml with ``--schematic``, of copies of the
decks and scripts at commit "Strike benches within the CI budget ..."):

.. list-table::
   :header-rows: 1

   * - Cell, corner
     - Cases
     - Upset at the top
     - Upset below the top
     - Held at the top, upset below
   * - dice_lat_1 extracted, tt, every net
     - 128
     - 9
     - 4
     - 0
   * - dice_lat_1 extracted, ss, every net
     - 128
     - 13
     - 4
     - 0
   * - first dice_lat_1 schematic, tt, every net
     - 72
     - 14
     - 8
     - 0
   * - first dice_lat_1 schematic, ss, every net
     - 72
     - 18
     - 11
     - 0
   * - both cells, tt and ss, storage nodes to 500 fC
     - 8 each
     - 0
     - 0
     - 0

Every case that upset below the top upset at the top as well.

Stopping a bench whose source is wrong
--------------------------------------

A run whose struck net first moves the wrong way, or whose source is 10 % or
more off the charge the deck names, makes every later figure of its session
meaningless. run.ctl then prints ``undecided``, ``wrong_sense`` and
``charge_error_pct`` and ends the session, so the sense or charge row fails
with its figure and every other row of the bench fails for want of one. The
planted faults strike_double, strike_sense and nets_strike_sense therefore
stop at their first wrong run. The pair deck has its own verdict and runs to
its end, because two of its faults must fail the forward-pair row through the
pairs that no longer upset, and it takes seconds a corner.

Shared scripts
--------------

The verdict of one strike (benches/strike/run.ctl), the bisection with its
optional grid (search.ctl), the single-node strikes at the test charge
(single.ctl), the strike window (window.ctl), the search over every net
(nets.ctl, with nets_verdict.ctl), the fixed cases (fixed.ctl) and the held
start (held.ctl, with clamp.ctl) are written once, and each deck sources them from ``$ROOT``, which signoff replaces with
the project's root. A deck names its strike sources by entry number and lists,
for each entry, the net (``nets``) and whether it sits at the complement of
the stored value (``inverted``), so data nets can be struck beside the
storage nodes. The nets deck also gives each entry's push (``push_given``),
its node by full name (``probes``, for D at the top level) and the entries
the verdict checks (``checked``). Its circuit is in benches/strike/nets_rig.sp.
The window and nets decks are written by benches/variants/decks.tcl from the
templates in benches/variants, so they are changed there. The first line
of each script is ``*ng_script``, which makes ngspice run the file as commands
on the loaded circuit; without it, ngspice reads the file as a netlist of its
own and the circuit is replaced. ngspice loop variables are global, so the
scripts loop with names that no caller uses. tests/strike_scripts.test runs
the scripts on a made-up cell of sources, with cases just past each limit.

Results
-------

From ``signoff run signoff/purlin.toml`` at commit "Strike runs after a held
write keep the circuit and set their sources with alter, read back from the
deck's own sources; the reference's least case is searched first", beside the
run at commit "dice_lat_1 with one data net per access device and a C-element
output, chosen by a variant study that strikes every net", before the benches
were cut to the CI budget:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - tt before
     - ss before
   * - ref_lat_1 least critical charge (fC)
     - 12.9
     - 11.1
     - 12.9
     - 11.1
   * - test charge (fC)
     - 129
     - 111
     - 129
     - 111
   * - dice_lat_1 single-node flips at the test charge (of 8)
     - 0
     - 0
     - 0
     - 0
   * - dice_lat_1 critical charge, every node and stored value
     - no flip up to 500 fC
     - no flip up to 500 fC
     - no flip up to 500 fC
     - no flip up to 500 fC
   * - dice_lat_1 grid flips (8 strikes at 500 fC now, 72 on the whole grid
       before)
     - 0
     - 0
     - 0
     - 0
   * - dice_lat_1 two-node flips at the test charge (of 8)
     - 8
     - 8
     - 8
     - 8
   * - worst Q glitch at the test charge (ps)
     - 0
     - 0
     - 0
     - 0
   * - strike window across GATE's fall, widest case (ps)
     - 0
     - 0
     - 0
     - 0
   * - pair strikes, forward / reverse / same-value flips (of 4 each)
     - 4 / 0 / 4
     - 4 / 0 / 4
     - 4 / 0 / 4
     - 4 / 0 / 4
   * - least critical charge over every net (fC)
     - 570
     - 570
     - 570
     - 562.5
   * - net cases that flipped (of 128)
     - 9
     - 13
     - 9
     - 11
   * - net runs undecided after a good write
     - 28
     - 25
     - 28
     - 21
   * - fixed strikes that upset (of 24)
     - 0
     - 0
     - 0
     - 0
   * - worst charge error, strike_dice_lat_1 (%)
     - 0.404
     - 0.404
     - 0.446
     - 0.436
   * - worst charge error, qcrit_dice_lat_1 (%)
     - 0.446
     - 0.436
     - n/a
     - n/a
   * - worst charge error, strike_window_dice_lat_1 (%)
     - 0.404
     - 0.404
     - 0.526
     - 0.522
   * - worst charge error, pair_strike_dice_lat_1 (%)
     - 0.404
     - 0.404
     - 0.017
     - 0.017
   * - worst charge error, strike_nets_dice_lat_1 (%)
     - 0.36
     - 0.29
     - 0.50
     - 0.45

No strike time of the window upset the cell at either corner. The first
dice_lat_1 had a window of 375 ps at tt and 425 ps at ss (``signoff run`` at
commit "Strike window across GATE's fall, Q glitch width, charge grid before
each DICE bisection, and make test holds the datasheet to the last runs").

Over every net the least critical charge is on a storage node at 0 pushed up
by a 50 ps pulse, with 1 stored and D at 0. It is 570 fC at tt, on n1 and on
n3 alike, and 570 fC at ss, on n3. That clears the floor of 400 fC but not
the 2000 fC goal of the stretch row. With a 200 ps fall, n1 and n3 need 1203
to 1266 fC. The only net other than a storage node that flipped the cell is D
pushed up, at 1719 fC at tt and 1688 fC at ss, so no data net or stack node
flipped it up to 2000 fC. No struck net moved the wrong way first.

At tt every case charge is the same as before. At ss four cases of n1 and n3
pushed up moved by one bisection step (7.8 fC with a 50 ps fall, 15.6 fC with
200 ps), the least among them from 562.5 fC to 570 fC, and two more cases
flip at 2000 fC but at no halving below it, so 13 cases count as flipped
where 11 did. Those runs now start from a write of the stored value from the
opposite one (Held start). The worst charge error of strike_dice_lat_1 came
from the critical-charge search, which is now qcrit_dice_lat_1 with the same
figures. The pair deck's error grew with its step, from 1 ps to 5 ps, and
stays a fifth of the row's 2 %. The window deck's fell from 0.526 % to 0.404 %,
and we did not look for the cause.

On its schematic, without the extracted wiring capacitance, ref_lat_1 needs
about half these charges: 6.96 fC at tt and 5.74 fC at ss (``signoff sim
signoff/purlin.toml strike_ref_lat_1 --schematic`` at commit "Strike benches
of ref_lat_1 and dice_lat_1, datasheet generator, and the DICE rewire fault").
The per-case figures are in doc/datasheets/dice_lat_1.rst.

The fault dice_rewired gates the n2 pull-down by n1 instead of n3, in layout
and CDL together, so LVS passes and n1 and n2 become a plain cross-coupled
pair. The faults check of ``signoff run`` requires the locked row
dice_lat_1_single_node to fail with the patch. On the first dice_lat_1, a
copy with the patch applied and its layout drawn again gave three
single-node flips at the test charge at tt and at ss (least critical charge
22.5 fC and 16.8 fC) in ``signoff sim signoff/purlin.toml
strike_dice_lat_1`` at commit "Strike benches of ref_lat_1 and dice_lat_1,
datasheet generator, and the DICE rewire fault". The patch now applies to
the current CDL and to row B2 of cells/dice_lat_1/layout.tcl.

GATE from a real driver
-----------------------

The extracted dice_lat_1 couples n1 to GATE by 2.4 fF (Cw21). A strike on n1
lifts GATE through the output resistance of a real driver, which opens the
four access devices, and the data nets then write the opposite value. No
bench figure shows this, because every deck drives GATE from an ideal source.

We ran it in a transient of the extracted cell at main f22e702, outside the
benches. The cell holds 1 (n1 at 0) with GATE low and D at 0, GATE and D
each come from the kit's buf_1 on 0.1 ns ramps, and n1 is pushed up by the
benches' pulse (rise 5 ps, fall 50 ps) 2.2 ns after GATE's source has
fallen. The charge was bisected 10 times below 2 pC. A run still undecided at
30 ns was run to 400 ns, after which none was undecided.

.. list-table::
   :header-rows: 1

   * - GATE and D
     - tt, upsets at (fC)
     - tt, holds at (fC)
     - ss, upsets at (fC)
     - ss, holds at (fC)
   * - both from the kit's buf_1
     - 463
     - 461
     - 443
     - 441
   * - GATE ideal, D through 5 kOhm
     - 568
     - 566
     - 586
     - 584

At 463 fC at tt GATE rose to 1.55 V. The second row drives the cell as the
nets deck does, and that deck gives 570 fC at tt and 578 fC at ss for the
same case, so the transient agrees with the bench within 1.5 %.

Limits
------

- A bisection point that lands within a few thousandths of a femtocoulomb of
  the reference's threshold can still be undecided after 5 ns, which fails
  the row. The points are fixed, so a given netlist either does this every
  time or never.
- The DICE and window benches simulate both cells in every run, because
  ngspice cannot drop an instance between runs.
- The grids see a flip only at their own charges, so a flip band that lies
  between two of them is still missed.
- The nets bench strikes at one time in the hold, 0.97 ns after GATE's fall.
  The fixed cases add 0.3 ns and 2.4 ns, and other strike times are not
  swept.
- The strike window is resolved to one step of 25 ps, and a window whose
  upsets reach the first or last strike time may be wider than the grid, which
  the datasheet refuses.
