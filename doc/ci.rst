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
     - 219.8
     - 69.5
   * - Verilog of both cells
     - ``make verilog``
     - 0.1
     - 0.1
   * - own tests, GDS audits and planted layout faults
     - ``for f in tests/*.test; do tclsh $f; done``
     - 96.4
     - 98.6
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
     - 377.0
     - 236.3
   * - hot-corner leakage against doc/leakage.rst
     - ``make -s leakage-check``
     - 7.9
     - 9.1
   * - datasheet against the last runs
     - ``make -s datasheets-check``
     - 1.2
     - 1.5
   * - whole CI, HOME empty
     - ``env -i PATH=$PATH HOME= bash .ci/run``
     - 737.9
     - 479.1

Every row comes from one run of each command, in a clean clone with each
step after the ones above it, at commit "Bench figures, datasheet and review
of the benches from the runs at the strike-window commit" on an eight-core
machine. The own tests run one file at a time, so they take about the same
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

The whole CI rows are separate runs of .ci/run from a clean clone under
``taskset`` at the same commit. Both ended with "578 passed, 0 failed",
SIGNOFF PASS for the sweep and SIGNOFF OPEN for the library. The run stays
well inside the 60 minutes on two cores.
