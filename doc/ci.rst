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
     - 0.5
   * - 78 sweep cases and their CDL
     - ``make sweep``
     - 1.0
     - 1.3
   * - own tests, GDS audits and planted layout faults
     - ``for f in tests/*.test; do tclsh $f; done``
     - 35.0
     - 36.0
   * - PCell tests in Magic
     - ``MAGIC_SCRIPT=tests/magic/pcell_params.test magic -dnull -noconsole
       -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc
       tools/magic_run.tcl``
     - 1.0
     - 0.9
   * - signoff, PCell sweep with its faults
     - ``signoff run signoff/pcells.toml``
     - 53.5
     - 34.8
   * - signoff, library with its faults
     - ``signoff run signoff/purlin.toml``
     - 35.6
     - 32.9
   * - whole CI, HOME empty
     - ``env -i PATH=$PATH HOME= bash .ci/run``
     - 130.0
     - 116.1

These figures come from one run of each command at commit "PCell sweep of 78
cases under signoff, GDS audit with its tests, three layout faults" on an
eight-core machine. The own tests run one file at a time, so they take the
same time on two cores as on eight. Of signoff's sweep run, the faults check
takes about 30 s, because it builds and judges the sweep again for each of
its two faults. On two cores its LVS and extraction of the 78 cases take
20 s each and its DRC 8 s.

After the review changes of the PCell layer, the whole CI on two cores took
115 s from a clean clone with HOME empty, at commit "Review of the PCell
layer: one-finger drains on li ...", and ended with 245 passed, 0 failed.

Characterisation and extraction are not built yet, and each will get its row
here when it lands.
