Characterisation
================

The Liberty views are characterised by our own Tcl characteriser, char/char.tcl,
which drives ngspice 45 on the netlist that ``signoff extract`` writes
(build/extracted/CELL.spice) with the FET models of the kit. signoff's arcs
check then simulates the same netlist again, but only at one point of each
table and in three of the six leakage states (see Checks in signoff below).

::

    make char          # build/lib/purlin_guard__tt_025C_1v80.lib, ..._ss_100C_1v60.lib
    make verilog       # build/verilog/CELL.v, specify delays from the tt Liberty
    make views         # copies build/lef, build/lib and build/verilog to lef/, lib/, verilog/
    JOBS=2 make char   # at most two ngspice sessions at once

Corners
-------

.. list-table::
   :header-rows: 1

   * - Corner
     - Models
     - VPWR (V)
     - Temperature (C)
     - Liberty
   * - tt
     - tt
     - 1.8
     - 25
     - purlin_guard__tt_025C_1v80
   * - ss
     - ss
     - 1.6
     - 100
     - purlin_guard__ss_100C_1v60

Models
------

Each deck includes the FET model files of its corner's section in the kit's
combined library (libs.tech/combined/sky130.lib.spice) rather than the whole
section:

- the five switches the section sets (MC_MM_SWITCH, MC_PR_SWITCH,
  corner_factor, process_mc_factor and mismatch_factor);
- from continuous/, parameters_fet_CORNER, parameters_res_nom,
  parameters_cap_nom, models_global and models_fet, in the section's order.

char/models.tcl reads the switches and the file names from the section itself
and fails when a file is missing or the section does not include it. The
leakage runner and the length study take their headers from the same place.
The whole section also loads the kit's BJT, diode, resistor, capacitor and
legacy models, none of which our extracted netlists use. One ngspice session
that loads ref_lat_1 and solves one operating point took 5.7 to 7.9 s with
the whole section and 0.09 to 0.16 s with the FET files (``taskset -c 0
ngspice -b``, four runs of each over the day).

A device of any other kind now stops ngspice with an unknown subcircuit, and
the characteriser stops with it and writes no Liberty. tests/char_models.test
holds a made-up cell with an antenna diode (char-1) and a kit without
models_fet.spice (char-2), and both end that way. The kit's standard cells
also use special_nfet_01v8 and special_pfet_01v8_hvt, whose models sit in the
section's legacy corner file, so the leakage runner, whose decks hold
dlxtp_1, adds those four files.

The FET files give the same figures as the whole library:

- ``taskset -c 0,1 make -B char`` at main ce4a9b9 (whole library) and at
  commit "Characteriser and study runners load only the kit's FET model
  files" wrote Liberty files identical byte for byte (``cmp``) at tt and ss.
- tests/char_models.test full-1 runs one delay point of dice_lat_1 at tt
  (D to Q, slew 0.15 ns, load 4 fF, both edges) with each header, and every
  printed figure (delay, slew, and the charge and quiet current of each
  supply) must be the same. It passed at that commit.
- ``tclsh tools/leakage_hot.tcl -check`` (``make leakage-check``) wrote its
  nine figure files identical byte for byte with either header, and the
  length study's table was the same (doc/leakage.rst).

Jobs
----

Each job is one ngspice session for one cell, corner and group of points, so
the models are loaded once per job. The groups are each delay arc, setup, hold
and pulse width of each constrained pin, the input pins (capacitance and the
energy of edges that move no output), and the two passes of leakage. A job
runs in its own folder, build/char/CORNER/CELL/GROUP, with one thread. A pool
of ``nproc`` workers (``JOBS=N`` overrides it) runs the jobs, and the results
are gathered in the order the jobs were listed, so the Liberty does not depend
on which job ends first. The second leakage pass starts after the first has
ended for every cell.

Every job folder gets a copy of the kit's ngspice start-up file
(``libs.tech/ngspice/spinit``) as ``.spiceinit``. It selects the HSPICE
compatibility mode that the kit's models are written for. Without it the ss
delays of dice_lat_1 came out 3 % to 7 % slower than signoff's, which reads
the same file; at tt the two agreed within 1 %.

The decks print their figures on lines of the form ``@char KEY NAME=VALUE``
and end with ``@char done``. A field left empty by a failed measure, an
``Error`` line in the log, a missing end line, a key printed twice or not at
all, and a non-zero exit each stop the characteriser with the job's folder
named. Nothing is written to build/lib in that case.

An aborted analysis needs its own test. ngspice prints ``doAnalyses: TRAN:
Timestep too small`` and ``tran simulation(s) aborted``, goes on with the
deck, and answers a later ``meas`` from the part of the run that it finished,
without an error. A hold probe that aborts with Q still at its old level
would then pass. The log check in char/ngspice.tcl fails on those lines as
well as on error, fatal and failed-measure lines, and the leakage runner, the
length study and the datasheet use the same check.

The check found such aborts in the setup and hold probes of both cells at tt
and ss. A stop time on the grid of the 20 ps maximum step left a last step a
few hundred ulps long, which ngspice refused as too small at the stop time
itself. Nothing after that point is read, so no figure was wrong, and every
run now ends half a maximum step (10 ps) past the last time it reads. Three
leakage values of the Liberty moved in their seventh digit with that change,
because the state-writing runs settle 10 ps longer before the operating point.

A probe's last step can still land on its end. In a first run of the
constraint search described under Constraints, a setup probe of dice_lat_1 at
ss (D rising, 0.989966 ns) reached 28.01 ns on a grid of 20 ps steps and then
aborted on a last step of 2.5e-23 s. The moving pin of every probe now has a last corner at the time the
run stops reading, a breakpoint from which each run takes the same steps (1,
2, 4 and 3 ps in that probe) to its end. ``taskset -c 0,1 make -B char`` wrote
the same Liberty files byte for byte with that corner, at commit "Constraint
probes end on a breakpoint, so no run ends on a step too small".

Cell descriptions
-----------------

Each cell has cells/CELL/char.tcl, which gives its pins and supplies, its
latch or flip-flop group, its storage nodes and the level each holds, and the
input sequences for every measurement. A sequence is a list of input vectors:
the first sets the operating point, and each later one is applied 3 ns after
the one before. Edges that are not measured have a slew of 40 ps. The
characteriser checks that each leakage state's ``when`` agrees with the
vectors that write it and the state it stores.

A pulse description names its pin and the level of the pulse. Each pin's own
description gives the table its min_pulse_width is written as, rise_constraint
for a high pulse and fall_constraint for a low one, so a high GATE and a low
RESET_B are written apart. The pulse-width probe expects the output to settle
at the data of the one latch that the pin enables. A pin with no description,
two descriptions, or no latch of its own stops the characteriser. A reset
enables no latch, so a pulse on a reset pin is not described yet.

Tables and definitions
----------------------

.. list-table::
   :header-rows: 1

   * - Figure
     - Points
     - Definition
   * - delay
     - 5 x 5
     - 50 % of the input to 50 % of the output
   * - slew
     - 5 x 5
     - 20 % to 80 % of the output, rise and fall
   * - input edge
     - all tables
     - a straight ramp whose 20 % to 80 % time is the index, so its full
       swing takes the index over 0.6
   * - output energy
     - 5 x 5
     - energy from the supplies over the edge, less the leakage over the
       same window and half the load's C V\ :sup:`2`, as the kit's tables
       give it
   * - input energy
     - 5
     - the same for an input edge that moves no output, the larger of the
       stored values
   * - pin capacitance
     - 1
     - charge from the pin's source over its swing at 40 ps, the largest of
       the listed states
   * - setup, hold
     - 3 x 3
     - related pin slew by constrained pin slew
   * - pulse width
     - 3
     - high pulse on GATE, the worse of the two data values
   * - leakage
     - per state
     - sum of V times I over every supply and input source

Slew indices are 0.01, 0.04, 0.15, 0.5 and 1.5 ns, loads 0.5, 1.5, 4, 12 and
35 fF. Constraints use 0.01, 0.15 and 1.5 ns and a load of 0.5 fF. An
output's max_capacitance is the largest load at which none of its
transitions, from any arc and input slew, passes 1.5 ns, the largest input
slew of the tables; transitions are taken as linear in the load between
points.

The capacitance of D is the larger of its values with GATE low and with GATE
high. In ref_lat_1, D also drives a storage node through its access device
while GATE is high, so while the latch is transparent a driver of D fights the
storage loop, which no capacitance describes (Cells, Reference latch). In
the first dice_lat_1, where D fed two access devices, that state gave 27 fF
at tt against 7 fF with GATE low (``make char`` at commit "Characteriser,
Liberty at tt and ss, Verilog for dice_lat_1"). dice_lat_1 now takes D only
on the gates of its three data drivers.

Constraints
-----------

Setup, hold and pulse width are found by bisection. The first point of each
table halves a wide bracket (setup -2 to 4 ns, hold -2 to 2 ns, pulse width
from the full swing of the ramp to 5 ns) twelve times. Every later point
starts from a bracket around a value predicted from the points searched
before it in the same table:

- where there is a point before it along both slews, the plane through its
  three neighbours, with a bracket of 4.7 ps either side (0.6 ns over 128);
- along one slew, the line through the two points before it, taken as linear
  in the slew, or the value of the one point before, with 75 ps either side
  (0.6 ns over 8).

Where both ends of that bracket pass, or both fail, it moves away from the
boundary, doubling its width each time, and stops at the ends of the wide
bracket. It is then halved until its ends are at most 0.146 ps apart (0.6 ns
over 4096). That is the resolution the former search reached from 0.6 ns
around the point before, and it kept it only where that bracket held the
boundary; at 68 of the 144 later points of the last ``make char`` at main
ce4a9b9 it fell back to the wide bracket and ended 0.6 to 1.5 ps wide. A pulse
whose full swing already passes is not searched, because the table holds the
ramp's length there (below).

A probe passes when:

- setup: the output ends within 10 % of vdd of the new value, and its delay
  from the data edge is at most 10 % longer than with the data 4 ns early;
- hold: the output ends within 10 % of vdd of the old value and never moves
  further than that from it;
- pulse width: the output ends on the written value, and its delay from the
  rising edge of GATE is at most 10 % longer than with a 5 ns pulse.

Every probe prints its value, the output's final level, its delay or glitch
and its verdict. The characteriser judges each probe again from those figures
and takes the least passing value; it stops where a verdict disagrees, where
no probe failed or none passed, where a failure lies above a pass, where the
first point made other than twelve halvings, or where the last pass and fail
are further apart than the first point's bracket over 4096, or than 0.146 ps
at a later point. A pulse on a slew of 1.5 ns needs a full swing, so the
table holds the ramp's length (2.5 ns) there, as the kit's tables do.
tests/char.test runs the search's own control lines in ngspice with a probe
made up to pass above a given value (search-1 to search-7), from inside the
bracket, far below and far above it, past either limit, and with a half width
that does not divide 0.6 ns by a power of two.

We compared the search with the former one in ``taskset -c 0,1 make -B
char``, at commit "Constraint probes end on a breakpoint, so no run ends on a
step too small" and at commit "Constraint searches start from a bracket
around a predicted value". The constraint jobs made 1945 transient runs in
place of 2424 (setup 923 in place of 1064, hold 795 in place of 992, pulse
width 227 in place of 368). Every other figure of the Liberty files, and the
first point of each constraint table, came out the same byte for byte. No
constraint entry left the former search's bracket (at every point, the last
fail of each search lay below the first pass of the other). Entries moved by
at most 1.37 ps where the former search had fallen back to the wide bracket,
and by at most 0.12 ps elsewhere. In the tables of dice_lat_1 below, the
middle entries round as before. The pulse width of ref_lat_1 at ss moved from
0.373522 to 0.373495 ns, so it now rounds to 0.373 where its table below gives
0.374. ``signoff run signoff/purlin.toml --only liberty,arcs,rebuilt`` passed
every item with the refreshed lib/ and verilog/ (88 of 88 for arcs, which
simulated the changed hold entry of dice_lat_1 at tt, D rising, -255.7 ps).

Leakage
-------

Leakage is taken in two passes. A transient writes each state with the
sequence in cells/CELL/char.tcl, and ngspice writes every node voltage at its
end (``wrnodev``). The second pass holds one copy of the cell per state, each
with its own sources at the state's DC levels and a .nodeset on every node
from the first pass, and solves one operating point at gmin 1e-15 and abstol
1e-15. The storage nodes of each copy are read back and must sit within 10 %
of vdd of the rail that the state gives; the figure is the power delivered by
every supply and input source, the sum of V times I. The mean of the states
is the cell's leakage.

Checks in signoff
-----------------

Two checks of ``signoff run signoff/purlin.toml`` hold the committed Liberty
to the transistors. The rebuilt check compares it with the Liberty that ``make
char`` writes again in CI, within 1 % on every figure, so it catches a stale
file but rests on the same characteriser. The arcs check writes its own decks
for the extracted netlist and simulates a sample of the Liberty at each
corner:

.. list-table::
   :header-rows: 1

   * - Figure
     - Simulated again, per cell and corner
     - Bound
   * - delay and slew
     - one entry of each of the eight tables (D and GATE to Q, rise and fall)
     - 5 % or 2 ps
   * - setup and hold
     - one point of each of the four tables
     - the cell works at the table's value and is disturbed 30 % short of it
   * - pulse width of GATE
     - one point
     - as setup and hold
   * - pin capacitance
     - D and GATE
     - a factor of 1.35
   * - energy
     - rise plus fall of D, GATE and Q, one point each
     - a factor of 1.35
   * - leakage
     - three of the six states
     - a factor of 1.35

One more item holds the cell's leakage within the range of its states, which
makes 22 items per cell and corner. Every other entry of the tables is
simulated by the characteriser alone.

In ``signoff run signoff/purlin.toml --only arcs`` at main 663430e all 88
items passed. The three leakage states of dice_lat_1 were !D&!GATE&Q,
D&!GATE&!Q and !D&!GATE&!Q at both corners, so none of its GATE-high
states, where D then drove the storage nodes, was simulated again. The three
of ref_lat_1 at tt included !D&GATE&!Q.

Figures of dice_lat_1
---------------------

Middle entries (slew 0.15 ns, load 4 fF; constraints at 0.15 ns), leakage
and the largest load of Q, from the Liberty views
lib/purlin_guard__tt_025C_1v80.lib and lib/purlin_guard__ss_100C_1v60.lib at
commit "dice_lat_1 with one data net per access device and a C-element output, chosen by a variant study that strikes every net":

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
   * - D to Q rise / fall (ns)
     - 0.997 / 0.728
     - 1.505 / 1.165
   * - GATE to Q rise / fall (ns)
     - 0.936 / 0.498
     - 1.404 / 0.841
   * - setup, D rise / fall (ns)
     - 0.338 / 0.607
     - 0.514 / 0.960
   * - hold, D rise / fall (ns)
     - -0.306 / -0.430
     - -0.458 / -0.608
   * - pulse width of GATE (ns)
     - 0.412
     - 0.686
   * - capacitance D / GATE (fF)
     - 17.5 / 9.0
     - 17.4 / 9.0
   * - max_capacitance of Q (fF)
     - 12.2
     - 6.7
   * - leakage, worst state D&!GATE&!Q (pW)
     - 6.35
     - 25.88
   * - leakage, mean of six states (pW)
     - 5.29
     - 24.07

Q rises through two hvt PMOS in series (the C-element), so its rise
transition passes 1.5 ns inside the load index. The 35 fF column of the
tables lies past max_capacitance at tt, and the 12 fF column too at ss. The
first dice_lat_1 gave 9.44 pW in its worst state at tt and a setup of
0.300 ns for a falling D (``make char`` at commit "Characteriser, Liberty at
tt and ss, Verilog for dice_lat_1").

Figures of ref_lat_1
--------------------

The reference latch has the same function and description as dice_lat_1,
with two storage nodes in place of four (cells/common/latch_char.tcl holds
what the two share). The same entries, from ``make char`` at commit
"ref_lat_1: the reference latch on the shared strip-cell drawer, through the
drawn and model checks":

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
   * - D to Q rise / fall (ns)
     - 0.376 / 0.479
     - 0.640 / 0.691
   * - GATE to Q rise / fall (ns)
     - 0.346 / 0.347
     - 0.581 / 0.550
   * - setup, D rise / fall (ns)
     - 0.283 / 0.304
     - 0.430 / 0.353
   * - hold, D rise / fall (ns)
     - -0.253 / -0.219
     - -0.376 / -0.277
   * - pulse width of GATE (ns)
     - 0.254
     - 0.374
   * - capacitance D / GATE (fF)
     - 13.9 / 3.8
     - 12.9 / 3.8
   * - leakage, worst state (pW)
     - 7.36
     - 10.31
   * - leakage, mean of six states (pW)
     - 4.72
     - 9.34

In the same run signoff's arcs check passed all 88 items of the two cells at
tt and ss.

Time
----

The characterisation of dice_lat_1 and ref_lat_1 at both corners (``make
char``) took 219.8 s on two cores and 69.5 s on eight in the step table of CI
time, run from a clean clone at commit "Bench figures, datasheet and review of
the benches from the runs at the strike-window commit".

``taskset -c 0,1 make -B char`` took 297, 378 and 339 s at main ce4a9b9,
214 and 224 s with the FET files alone (the second at commit "Characteriser
and study runners load only the kit's FET model files", the first on the same
code before it was committed), and 188 and 182 s with the constraint searches
from predicted brackets as well (commit "Constraint searches start from a
bracket around a predicted value"). These are the
times char.tcl prints. Every run used cores 0 and 1 of an eight-core machine
on which other users' ngspice runs came and went, which is why one commit
gave times up to 27 % apart. The last two runs, 182 s and then 339 s at main,
were made back to back.

Verilog
-------

char/verilog.tcl reads the tt Liberty and writes one module per cell: the
latch or flip-flop from its Liberty group, each output from its function, and
a specify block. Every specify value is one Liberty entry at the table's
middle index (row 2, column 2 of a 5 x 5 table, row 1, column 1 of a 3 x 3
constraint table, entry 1 of a pulse-width table), and tests/verilog.test
names the entry of each.

Setup and hold of each data edge are written together as one ``$setuphold``,
because our hold limits are negative and ``$hold`` takes no negative limit.
An edge with only one of the two limits, or with a window of no width (setup
plus hold at most 0), stops the writer.
