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
   * - layout and LEF of dice_lat_1
     - ``make layouts``
     - 0.4
     - 0.4
   * - 78 sweep cases and their CDL
     - ``make sweep``
     - 0.8
     - 0.8
   * - extraction of dice_lat_1
     - ``make extract``
     - 0.8
     - 1.0
   * - characterisation of dice_lat_1 at tt and ss
     - ``make char``
     - 96.4
     - 41.7
   * - Verilog of dice_lat_1
     - ``make verilog``
     - under 0.1
     - under 0.1
   * - own tests, GDS audits and planted layout faults
     - ``for f in tests/*.test; do tclsh $f; done``
     - 36.9
     - 36.7
   * - PCell tests in Magic
     - ``MAGIC_SCRIPT=tests/magic/pcell_params.test magic -dnull -noconsole
       -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc
       tools/magic_run.tcl``
     - 0.8
     - 0.8
   * - signoff, PCell sweep with its faults
     - ``signoff run signoff/pcells.toml``
     - 45.9
     - 27.8
   * - signoff, library with its faults
     - ``signoff run signoff/purlin.toml``
     - 32.2
     - 27.9
   * - whole CI, HOME empty
     - ``env -i PATH=$PATH HOME= bash .ci/run``
     - 216.1
     - 141.9

Every row comes from one run of each command, in a clean clone with each
step after the ones above it, at commit "Constraint verdicts taken on the
printed figures, so the characteriser judges each probe the same way" on an
eight-core machine. The own tests run one file at a time, so they take the
same time on two cores as on eight. Of signoff's sweep run, the faults check
takes about 30 s, because it builds and judges the sweep again for each of
its two faults.

The characterisation runs 16 ngspice sessions (eight at each corner)
with as many workers as there are cores. On two cores it takes 96 s, against
the 3 minutes allowed to the characterisation of dice_lat_1. The planted
fault pair_rows_adjacent rebuilds the layouts only (``make -B layouts``),
because a whole ``make`` would characterise its copy again while the audit it
runs reads the GDS alone.

The whole CI row is a separate run of .ci/run from a clean clone under
``taskset`` at commit "CI times with characterisation; characterisation
notes". Both runs ended with "336 passed, 0 failed", SIGNOFF PASS for the
sweep and SIGNOFF OPEN for the library. The characterisation is the largest
step on two cores, and the whole run stays well inside the 60 minutes.
