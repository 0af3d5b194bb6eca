PCell layer
===========

Every layout of the library is painted by four procs in pcell/, sourced by
each cell generator and run in Magic batch mode. Each proc paints into the
current edit cell at a given origin and returns the boxes of its terminals,
which the caller wires. Rule values live in pcell/rules.tcl under the names
of the SkyWater SKY130 design rules.

.. list-table::
   :header-rows: 1

   * - Proc
     - Parameters
     - Draws
   * - ``pcell::fet``
     - device (nfet_01v8, pfet_01v8_hvt, pfet_01v8), w, l per finger,
       fingers, gates joined or separate, gate side, contacts per region
     - one diffusion with shared source and drain regions, licon1 and li1 on
       every contacted region, poly heads with their contacts, nwell for PMOS
   * - ``pcell::tap``
     - kind (ptap, ntap), w, h, metal (li or m1)
     - a contacted tap strip, nwell around an ntap
   * - ``pcell::ring``
     - kind, opening, ring width, metal, tap bars across the opening
     - a closed tap ring contacted on every side
   * - ``pcell::via_stack``
     - first and last cut (licon1, mcon, via1, via2), cut area
     - the cuts and every landing between them, each at its least area

Sweep
-----

tests/cases/pcell_sweep_cases.tcl is the table of 78 cases, and
tests/cases/pcell_sweep.tcl draws each case as a cell of its own under
build/pcells (``make sweep``, part of ``make``). The schematic of each case is
written by tests/cases/pcell_sweep_cdl.tcl from the same table, never from the
layout.

.. list-table::
   :header-rows: 1

   * - Cases
     - Count
     - Parameters
   * - ``nfet_*``, ``phvt_*``, ``pfet_*``
     - 60
     - fingers 1, 2, 3, 4, 8 by W 0.42, 0.65, 1.0, 3.0 for each device. L
       alternates between two values per device (nfet_01v8 and pfet_01v8 0.15
       and 0.18, pfet_01v8_hvt 0.35 and 0.18), so every W and every finger
       count sees both, and the gate is contacted above the diffusion at 1,
       3 and 8 fingers and below it at 2 and 4.
   * - ``tap_ptap``, ``tap_ntap``
     - 2
     - 1.5 x 0.29 on li, 1.0 x 0.41 on met1
   * - ``ring_*_small``, ``_medium``, ``_large``
     - 6
     - openings 1.6 x 2.0, 3.0 x 2.4 and 5.0 x 4.0 for each kind, ring widths
       0.29, 0.41 and 0.29, the medium ring on met1 and the large ring with a
       tap bar
   * - ``via_FROM_TO``
     - 10
     - every span from licon1 up to via2, every other one with a cut area of
       0.6 um square, which each level fills with an array of cuts

Signoff judges only cells with devices, so every case holds one. A device case
is its own device. A tap or ring case holds the device that the tap or ring
ties (nfet_01v8 W 0.42 L 0.18 for a ptap, pfet_01v8_hvt W 0.42 L 0.35 for an
ntap), and a via case holds an nfet_01v8 whose gate is the stack's lowest
level. In each case the gate is contacted on one side of the diffusion, the
source regions join on an li1 strap on the other side, the drain regions join
on a met1 strap across it, and a tap below it (or the ring around it) is the
body. A device with one drain region keeps that region's li1 column as its
drain pin, so the one-finger cases hold no mcon of their own. The ports are
D, G, S and B, labelled over those straps, pads and taps. A via case names
its gate A and labels A on both end levels of the stack, so a broken stack
leaves A in two pieces and the gate apart from its top label.

signoff/pcells.toml (kind analog) runs DRC, LVS, extraction and the LEF
check on all 78 cases. Kind analog needs one bench row, so
benches/pcell_drive.sp compares each device's eight-finger case at W 0.42,
extracted, with eight of the kit's devices of the same W and L in the same
deck. The ratio must lie between 0.99 and 1.01, and came out as 1.000 for all
three devices at tt, ss and ff (``signoff run signoff/pcells.toml``,
build/signoff/pcells/spec/values.csv). Because that bench and LVS check the
same sizes, it adds little on its own. It does show that every finger
extracts as a device that simulates at every corner.

GDS audit
---------

tools/gds_audit.py reads the GDS that Magic writes and checks what signoff
does not. Each failure is one line naming the cell, the rule, the layer and
the place.

.. list-table::
   :header-rows: 1

   * - Rule
     - Holds when
   * - layers
     - every shape is on a layer/datatype pair named in the kit's
       sky130A.lyp
   * - cuts
     - every shape on 66/44, 67/44, 68/44 and 69/44 is a square of the size
       Magic writes (0.17, 0.17, 0.15 and 0.20 um) inside both of its
       landings
   * - pins
     - every port of the CDL's ``.subckt`` line has a label on x/5 over a pin
       shape on x/16 of the same layer, inside that layer's drawing on x/20,
       and every pin shape carries one such label
   * - lef
     - the LEF has exactly those pins, and each pin's rectangles cover its
       pin shapes exactly (a poly pin has no LEF counterpart and is only
       noted)
   * - rings
     - with ``--enclose``, every transistor diffusion lies in a hole of a
       closed tap loop of its kind, ptap for NMOS and ntap for PMOS; with
       ``--loops N``, the taps hold exactly N holes. Taps that meet only at a
       corner do not close a loop.

The expected pins come from the CDL, because a label that was not made a port
leaves neither a pin shape nor a LEF pin, so the LEF and the GDS would still
agree. tests/audit_layouts.test runs the audit on every library cell and every
sweep case, with ``--enclose`` and ``--loops`` on the storage cells and on the
ring cases. A storage cell's count of loops is kept in tests/lib/audit.tcl
(dice_lat_1 has five, three rings and two tap bars), and a storage cell
without one fails. tests/gds_audit.test holds its own cases, built
at run time from text recipes in tests/cases/gds_audit.

The cuts rule assumes that every cut is a square of the least size. Magic
writes the contacts of a poly resistor as slots, so a cell with one would need
that rule widened with a written reason.

Planted faults
--------------

.. list-table::
   :header-rows: 1

   * - Patch
     - Plants
     - Caught by
   * - tests/faults/pin_not_port.patch
     - the VPWR label of the strip cells (dice_lat_1, ref_lat_1) not made a port
     - the audit's pins rule, in signoff's faults check (signoff/purlin.toml)
       and in tests/layout_faults.test
   * - tests/faults/mcon_as_li.patch
     - ``pcell::via_stack`` painting li where its mcon cuts belong
     - signoff LVS of via_mcon_via1 ("the port A is open"), in signoff's
       faults check (signoff/pcells.toml). That case holds mcon only in the
       stack under test. The multi-finger device cases and the via cases
       that rise from the gate through an mcon fail LVS too.
   * - tests/faults/ring_gap.patch
     - the top side of every ring stopping 0.005 um short of the right side
     - the audit's rings rule, in signoff's faults check (signoff/pcells.toml)
       and in tests/layout_faults.test

tests/layout_faults.test copies the project, builds it, runs the audit on the
clean copy, applies the patch, builds again and runs the audit once more. The
mcon fault has no such test of its own, because the check that catches it is
signoff's LVS, and signoff's faults check already plants it in a copy and
shows that LVS turns from passing to failing.
