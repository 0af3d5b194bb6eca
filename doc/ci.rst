CI time
=======

CI must finish within 60 minutes on a two-core machine, for the whole library
and the slice. Every step has a limit on two cores, and a step that grows past
its limit is cut down before more work lands on it. The library as it stands
(dice_lat_1 and ref_lat_1) must finish within 25 minutes, so that dice_latr_1,
dice_df_1, the logic cells and the slice fit in the rest.

The figures below come from one run of ``.ci/run`` in a clean clone at commit
"Strike notes, review rows and datasheet from the run at the kept-circuit
commit; the datasheet test removes its case folders when every case passes",
under a path with capitals (``CapsRun/Work``, with the shared folder beside
it), started as ``env -i PATH=$PATH HOME= CI=true taskset -c 0,1 bash
.ci/run`` with the other six cores idle. It ended with "937 passed, 0 failed",
SIGNOFF PASS for the sweep and SIGNOFF OPEN for the library, and exit 0, in
594 s. Step times are the gaps between the time stamps of the lines that CI
printed; the checks of signoff are the seconds it printed.

Budget
------

.. list-table::
   :header-rows: 1

   * - Step
     - Limit in the plan
     - Limit today
     - Measured (s)
   * - layouts, LEF, extraction and the 78 sweep cases (``make``)
     - 2 min
     - 1 min
     - 5
   * - characterisation of both cells at tt and ss, and Verilog
     - 12 min
     - 5 min
     - 185
   * - own tests and GDS audits (``tclsh tests/run.tcl``, first part)
     - 3 min
     - 3 min
     - 151
   * - signoff of the PCell sweep with its faults
     - 3 min
     - 2 min
     - 72
   * - signoff of the library, its checks of the views and models (lock to
       arcs, logic and rebuilt)
     - 20 min
     - 3 min
     - 111 as printed (below)
   * - signoff of the library, benches and faults of dice_lat_1
     - 3 min
     - 3 min
     - 148 (295 s of simulation, below)
   * - signoff of the library, strike_ref_lat_1 and the view faults
     - (none)
     - 0.5 min
     - 10 (20 s of simulation, below)
   * - leakage check, datasheet checks and the pending list
     - (none)
     - 1 min
     - 14
   * - whole CI
     - 60 min
     - 25 min
     - 594

The limits add up to 18.5 minutes. The library's signoff run took 167 s in
all. In it signoff printed 74 s for arcs, 23 s for logic, 6 s for drc, 2 s or
less for each other check of the views, 122 s for spec and 44 s for faults.
The checks overlap, so these add up to more than the run. signoff runs two
simulations at a time on two cores, so a bench or fault of n seconds of
simulation takes about n/2 of the run.

Benches and faults of dice_lat_1
--------------------------------

Each bench and fault is sized as its runs (ngspice analyses) times the
seconds of one run, from the start and end times of its folders under
build/signoff/purlin. A run is one analysis of ngspice, so the leakage bench's
two are its transient and its operating point.

.. list-table::
   :header-rows: 1

   * - Bench
     - tt: runs x s = s
     - ss: runs x s = s
     - Limit, both corners (s)
   * - leak_dice_lat_1
     - 2 x 1.35 = 3
     - 2 x 1.68 = 3
     - 8
   * - strike_dice_lat_1
     - 28 x 0.48 = 13
     - 28 x 0.65 = 18
     - 36
   * - qcrit_dice_lat_1
     - 8 x 0.45 = 4
     - 8 x 0.42 = 3
     - 8
   * - strike_window_dice_lat_1
     - 158 x 0.24 = 37
     - 158 x 0.23 = 36
     - 80
   * - strike_nets_dice_lat_1
     - 309 x 0.13 = 40
     - 373 x 0.13 = 47
     - 100
   * - pair_strike_dice_lat_1
     - 12 x 0.31 = 4
     - 12 x 0.27 = 3
     - 8
   * - timing_dice_lat_1 (tt only)
     - 30 x 0.26 = 8
     - not run
     - 10
   * - write_dice_lat_1
     - 1 x 0.81 = 1
     - 1 x 0.86 = 1
     - 4

.. list-table::
   :header-rows: 1

   * - Fault
     - Runs, both corners
     - Measured (s)
     - Limit (s)
   * - dice_rewired (strike_dice_lat_1 on the rewired cell)
     - 56
     - 27
     - 32
   * - strike_sense (stops at the first strike on dice_lat_1)
     - 26
     - 13
     - 16
   * - strike_double (stops at the first strike)
     - 2
     - 3
     - 4
   * - nets_strike_sense (stops at the first strike on db1)
     - 16
     - 4
     - 6
   * - nets_not_below_ground (tests/strike_scripts.test, case nets-9)
     - 0
     - 0.4
     - 2
   * - pair_strike_sense
     - 24
     - 7
     - 8
   * - pair_strike_double
     - 24
     - 6
     - 8
   * - pair_strike_one_source
     - 24
     - 6
     - 8
   * - pair_strike_one_source_forward
     - 24
     - 6
     - 8
   * - access_shared (tests/layout_rules.test)
     - 0
     - 0.4
     - 2
   * - pair_rows_adjacent (layouts and tests/layout_rules.test)
     - 0
     - 1
     - 2

The benches took 222 s of simulation and the faults 73 s, 295 s in all, so
about 148 s of the run on two cores against the 3 minutes (360 s of
simulation) that the limits add up to. The command faults count their clean
run as well. Outside dice_lat_1, strike_ref_lat_1 took 36 runs at tt and ss
(9 s and 7 s, limit 20 s for both), and the view faults stale_lef,
stale_liberty and pin_not_port 1 s, 1 s and 2 s (limit 5 s each).

A test holds the shape of the nets search without timing it: on the made-up
cell of tests/strike_scripts.test with every net holding, a case costs one
strike and each stored value and level of D one write (case ci-1).

What was cut
------------

Our last clean-clone run before this change took 2568.9 s on two cores, at
commit "Below-ground fault caught by the nets search on the made-up cell ...".
At main ce4a9b9, single runs of ``signoff sim`` on one core each took 308 s
for the nets bench at tt (1490 runs), 203 s and 235 s for the window bench at
tt and ss (534 runs a corner), and 79 s and 127 s for the DICE bench (232
runs a corner). Nothing was eased: every spec row keeps its
corners and limits, every case count stays, and every planted fault is still
caught (doc/strike.rst, Results, gives the figures beside those of before).

- The nets and window benches write once for each held state and start every
  strike from that state, with every net clamped, and set the strike sources
  with ``alter`` instead of reading the model library again for each run
  (doc/strike.rst, Held start).
- The nets and critical-charge searches strike the top of their grid first,
  and the rest of the grid only where that upsets (doc/strike.rst, Search
  shortcuts). The nets bench went from 1490 and 1502 runs to 309 and 373.
- The critical charge of dice_lat_1 moved from strike_dice_lat_1 to a deck of
  its own, qcrit_dice_lat_1, so dice_rewired, strike_sense and strike_double
  run only the reference and the strikes at the test charge.
- The DICE and window decks search the reference for its least charge alone,
  its least case first, and every reference search starts with a strike at
  31.25 fC. The reference bench went from 48 runs a corner to 36.
- The window strikes every 100 ps first and every 25 ps only near an upset,
  144 strikes of dice_lat_1 a corner in place of 486, and its runs end 2.5 ns
  after the strike.
- A bench stops at its first strike that moves the wrong way or is 10 % off
  its charge, which cuts the faults on the strike sources to seconds.
- The pair deck steps at 5 ps instead of 1 ps, with the same verdict in every
  case.
- The faults pin_not_port and nets_not_below_ground run only the cases of
  their tests that the patch touches, and tests/datasheet.test removes its
  60 MB of case folders when it passes, which the copy of the project that
  each fault runs in would take along.
- The characteriser, the leakage runner and the length study load only the
  kit's FET model files, and the constraint searches start from a bracket
  around a predicted value (doc/characterisation.rst). ``taskset -c 0,1 make
  -B char`` took 297 to 378 s in three runs at main ce4a9b9 and 182 to 188 s
  in two runs at commit "Constraint searches start from a bracket around a
  predicted value". ``tclsh tools/leakage_hot.tcl -check`` took 56.7 s and
  11.8 s under ``taskset -c 6,7`` at the same two commits.

ref_lat_1 stays a cell of signoff/purlin.toml with its Liberty and Verilog.
The locked row ref_lat_1_flips and the DICE and window decks need it as a
cell of the library's configuration, and a library cell without a Liberty
would leave signoff's liberty and logic items for it failing. Its share of
arcs and logic is part of the 97 s those two checks took.

Checkout paths
--------------

A user's clone can sit at another path than ours and see another
environment. We tried each case below once from a clean clone with the shared
folder beside it, HOME empty and no standard input, running ``bash .ci/run``.

.. list-table::
   :header-rows: 1

   * - Case
     - What happened
     - What we did
   * - path with capitals (a clone under ``CapsOld/Work``), at commit "Strip
       drawer widens each net's bus span ..."
     - ngspice folds every line of a control block to lower case, quoted
       values included, so ``set scripts = $ROOT/benches/strike`` named a
       folder that does not exist. Run alone there, tests/strike_scripts.test
       failed 56 of its 57 cases, and ngspice's source command reported
       the clone's scripts under ``capsold/work`` as missing.
     - The strike benches set the folder with ``setcs``, which keeps its case,
       and quote it. tests/strike_scripts.test runs the scripts from a copy in
       a folder named "Strike Scripts" and checks every bench deck for the
       quoted setcs. No other deck, nor the characteriser or the leakage
       runner, puts a path inside a control block.
   * - path with capitals and a space (a clone under ``Space Caps/Work``)
     - The build, the characterisation and every own test passed, the
       strike scripts among them. signoff's liberty check then failed at tt
       and ss with ``wrong # args: should be "sta::include_file filename echo
       verbose"``. signoff runs sta with the absolute path of its script, and
       sta cannot take a script path that holds a space (a one-line script
       under such a path fails the same way). The datasheet check failed after
       it, because it refuses a signoff report that ended FAIL.
     - .ci/run stops at once under a path that holds a space and says why.
       The row ``plan:check:space_in_path`` in signoff/pending keeps it open
       with a 'tool:' reason.
   * - checkout reached through a symlink (a clone under ``real/Work``,
       run through a link named ``Linked`` that points at it)
     - Passed, "581 passed, 0 failed". Every log under build/ names the
       resolved path, and the built LEF, Liberty and Verilog equal the
       committed ones.
     - Nothing.
   * - PDK_ROOT and PYTHON_EXE unset
     - Passed, "581 passed, 0 failed". .ci/run fell back to /opt/pdk and
       /opt/eda/bin/python3, where this machine has them.
     - .ci/run now takes python3 from PATH when PYTHON_EXE is unset and
       /opt/eda/bin/python3 is missing, and stops with a message when there
       is neither. A missing kit already stopped it with "no sky130A under
       $PDK_ROOT".
   * - no locale (``env -i``, as in the whole-CI rows above)
     - At commit "Leakage figures and datasheet from the runs at the
       CI-times commit", six cases of tests/datasheet.test and the datasheet
       check failed under a path with capitals. The page used an en dash for
       a figure that a column lacks, and under the C locale Tcl wrote it and
       read the tests' copy of it as other bytes.
     - The page is plain ASCII ("n/a" for such a figure), and
       tests/datasheet.test complete-ascii holds it so.

The symlink and unset-variable runs, and the run with a space, were made at
commit "Strike benches name the scripts' folder with setcs ...", before the
later steps of this change landed.
