CI time
=======

CI must finish within 60 minutes on a two-core machine. Each step is timed
when it lands, on two cores and on all eight cores of the machine it was
measured on, from a clean clone with ``build/`` removed. A step that grows
past its share is cut down before more work lands on it.

Two cores are taken with ``taskset -c 0,1`` in front of each command, and all
cores with ``taskset -c 0-7``. signoff and make read the core count from the
affinity, so they run two or eight jobs.

.. list-table::
   :header-rows: 1

   * - Step
     - Command
     - 2 cores (s)
     - 8 cores (s)
   * - layouts and LEF of dice_lat_1 and ref_lat_1
     - ``make layouts``
     - 1.1
     - 1.1
   * - 78 sweep cases and their CDL
     - ``make sweep``
     - 1.2
     - 1.1
   * - extraction of both cells
     - ``make extract``
     - 3.3
     - 2.4
   * - characterisation of both cells at tt and ss
     - ``make char``
     - 242
     - 80
   * - Verilog of both cells
     - ``make verilog``
     - 0.1
     - 0.1
   * - own tests, GDS audits and planted layout faults
     - ``for f in tests/*.test; do tclsh $f; done``
     - 120.9
     - 118.0
   * - PCell tests in Magic
     - ``MAGIC_SCRIPT=tests/magic/pcell_params.test magic -dnull -noconsole
       -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc
       tools/magic_run.tcl``
     - 1.1
     - 1.4
   * - signoff, PCell sweep with its faults
     - ``signoff run signoff/pcells.toml``
     - 66.7
     - 45.9
   * - signoff, library with its benches and faults
     - ``signoff run signoff/purlin.toml``
     - 355.2
     - 233.8
   * - leakage runs (nine) against doc/leakage.rst
     - ``make -s leakage-check``
     - 35.1
     - 12.6
   * - datasheet against the last runs
     - ``make -s datasheets-check``
     - 1.5
     - 1.0
   * - datasheet on one page
     - ``make -s datasheets-pages``
     - 0.7
     - 0.6
   * - whole CI, HOME empty
     - ``env -i PATH=$PATH HOME= CI=true bash .ci/run``
     - 2568.9
     - 1654.3

Every row comes from one run of each command, in a clean clone with each
step after the ones above it, at commit "Bench figures, datasheet and review
of the benches from the runs at the strike-window commit" on an eight-core
machine. The rows of the own tests, the leakage runs and both datasheet
checks were timed again in the working checkout, after a full build, at
commit ".ci/run stops at once under a path with a space ...". The leakage
check now makes nine ngspice runs where it made one (the kit cell from its
netlist and from its bare extraction at every corner), and the own tests
grew with the datasheet and leakage runner tests. The own tests run one file at a time, so they take about the same
time on two cores as on eight; tests/datasheet.test and
tests/strike_scripts.test are most of their growth since the last issue. The
two-core figures of this set came out about 1.5 times those of the same steps
timed at commit "dice_lat_1 datasheet, strike notes and hot-corner figures
from the runs at the strike-bench commit", where the characterisation (the
same work) took 147 s and the PCell signoff 40 s, so the machine's speed
varied between the two runs.

Of the library's signoff run, the faults check takes about 240 s on two
cores. Three of its nine faults (dice_rewired, strike_double and
strike_sense) run the DICE strike bench again at both corners, about 41 s a
corner each, and the strike window bench adds about 59 s a corner to the spec
check. The characterisation runs 32 ngspice sessions (eight per cell and
corner) with as many workers as there are cores. The planted fault
pair_rows_adjacent rebuilds the layouts only (``make -B layouts``), because a
whole ``make`` would characterise its copy again while the audit it runs
reads the GDS alone.

The rows of the characterisation, the own tests, the library's signoff run
and the whole CI were timed again at commit "Leakage figures and datasheet
from the runs at the doc-figures commit ...", in two clean clones under
scratch folders, one under ``taskset -c 0,1`` and one under ``taskset -c
0-7``. The characterisation rows are the times that ``make char`` printed
inside those whole-CI runs (whole seconds). The own tests and the signoff run
were timed in the same clones after CI had finished. Both whole-CI runs ended
with "747 passed, 0 failed", SIGNOFF PASS for the sweep and SIGNOFF OPEN for
the library.

At commit "Datasheet in plain ASCII (n/a for a figure a column lacks) ...",
whole runs from clean clones under ``PurlinCaps/Work`` (eight cores) and
``plain/work`` (two cores) had taken 348.9 s and 575.8 s and ended with "688
passed, 0 failed". The work added since then is small (two planted faults
and two rows on the pair-strike bench, and 59 test cases), and the signoff
run alone is no slower than before. The two-core whole run of 883.8 s is
close to the sum of the steps timed now, while the earlier one was shorter
than the sum of its own step rows, so the machine's speed has varied again.
Both stay inside the 60 minutes.

The storage circuit change (doc/dice_lat_1.rst, Variants) added the bench
that strikes every net of dice_lat_1, which runs a few minutes a corner as one
ngspice process, and the write and timing benches. Whole runs from clean
clones took 1654.3 s under ``taskset -c 0-7`` at commit "Variant study
fixtures as .txt, which the ignore list does not hide" and 2568.9 s under
``taskset -c 0,1`` at commit "Below-ground fault caught by the nets search on
the made-up cell ...". Both ended with "855 passed, 0 failed", SIGNOFF PASS for
the sweep and SIGNOFF OPEN for the library. In them signoff's library checks
printed 419 s and 755 s for the spec check and 842 s and 1124 s for the faults
check (eight and two cores), against about 240 s for the faults on two cores
before. The spec check runs the new bench at both corners, and the fault
nets_strike_sense runs it again. The eight-core run still had the fault
nets_not_below_ground on that bench, which now runs the made-up cell of
tests/strike_scripts.test instead. The own tests took 144.7 s at the first of
those commits, timed in its clone after CI under ``taskset -c 2-7`` while the
two-core run used cores 0 and 1. The other rows of the table were not timed
again. The two-core whole run stays inside the 60 minutes, with about 17
minutes to spare.

The characterisation was cut afterwards without easing any table, corner or
resolution (doc/characterisation.rst, Models and Constraints).
``taskset -c 0,1 make -B char`` took 297 to 378 s in three runs at main
ce4a9b9 and 182 to 188 s in two runs at commit "Constraint searches start
from a bracket around a predicted value", with other users' runs on some of
the other cores. ``tclsh tools/leakage_hot.tcl -check``, the body of ``make
-s leakage-check``, took 56.7 s at main ce4a9b9 and 11.8 s at the later
commit under ``taskset -c 6,7``. The rows of the table were not timed again.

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
