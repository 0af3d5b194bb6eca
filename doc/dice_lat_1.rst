dice_lat_1
==========

dice_lat_1 is a DICE latch that is transparent while GATE is high and holds
while GATE is low. It stores one bit on four nodes, n0 to n3, with n0 and n2
at the level of D and n1 and n3 at its complement. Node k is pulled up by a
PMOS gated by node k-1 and pulled down by an NMOS gated by node k+1, so a
single upset node cannot overwrite its neighbours.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Layer
     - Place
   * - D
     - input
     - met2
     - bar on the D track, x 0.69
   * - GATE
     - input
     - met2
     - bar on the CK track, x 1.61
   * - Q
     - output
     - met2
     - bar on the Q track, x 6.21
   * - VPWR
     - power
     - met1
     - rail on the top edge
   * - VGND
     - ground
     - met1
     - rail on the bottom edge

The pin bars run the cell's height, 0.30 um short of each edge, so a router
can reach them from above or below. Every port label covers its whole bar or
rail, which Magic writes as the pin shape (69/16 or 68/16). The LEF is
written with ``lef write -pinonly``, so its pins are exactly these bars and
rails, and the rest of every net is an obstruction. The rail vias sit
0.16 um inside the edges, so no met2 landing crosses them.

The cell is 6.90 um wide (one bit pitch) and 29.24 um tall, a footprint of
201.8 um2. Signoff's area figure, 212.5 um2, is the drawn extent, which also
counts the rails and implants that reach past the edges. The first
dice_lat_1, before the variant study below, was 17.00 um tall (124.98 um2);
sky130_fd_sc_hd__dlxtp_1 is 15.01 um2.

Circuit
-------

.. list-table::
   :header-rows: 1

   * - Devices
     - Kind
     - W / L (um)
     - Role
   * - MP0 to MP3
     - pfet_01v8_hvt
     - 0.42 / 0.35
     - storage pull-ups, MPk gated by n(k-1)
   * - MN0 to MN3
     - nfet_01v8
     - 0.42 / 0.18
     - storage pull-downs, MNk gated by n(k+1)
   * - MA0 to MA3
     - nfet_01v8
     - 0.42 / 0.18
     - write access gated by GATE, from D0, DB1, D2 and DB3
   * - MPI1, MNI1 and MPI3, MNI3
     - pfet_01v8_hvt, nfet_01v8
     - 1.0 / 0.25, 0.42 / 0.18
     - DB1 = !D and DB3 = !D
   * - MPIE, MNIE
     - pfet_01v8, nfet_01v8
     - 1.26 / 0.25, 0.42 / 0.18
     - DE = !D
   * - MPI0, MNI0 and MPI2, MNI2
     - pfet_01v8_hvt, nfet_01v8
     - 1.0 / 0.25, 0.42 / 0.18
     - D0 = !DE and D2 = !DE
   * - MPO1, MPO3
     - pfet_01v8_hvt
     - 0.42 / 0.35
     - C-element pull-up stack, gated by n1 and n3
   * - MNO1, MNO3
     - nfet_01v8
     - 0.42 / 0.18
     - C-element pull-down stack, gated by n1 and n3

Every access device has a data net of its own, and D reaches only inverter
gates. A strike can pull a data net below ground, which opens the access
device on it while GATE is low. With one net per access device that writes a
single storage node, which the loop restores; a net shared by two access
devices would write a same-value pair, which it cannot. D0 and D2 are
buffered through DE rather than taken from DB1 or DB3, because a data net
that sags while its access device fights a storage node would then drive its
buffer to the wrong level.

Writes use NMOS access devices only. While GATE is high, the access devices
on the nodes that must fall pull them to ground, which turns on the pull-ups
of the other two nodes, so the weak threshold drop on a rising node does not
matter. Transmission gates would add an off PMOS in every hold state. The
storage channel lengths come from the study in doc/leakage.rst. The driver
PMOS are wider and shorter than the storage devices, and DE's is of standard
threshold, because with the storage sizes the two-stage path to D0 and D2
missed the setup bound of the variant study (Variants, below).

Q comes from a C-element of n1 and n3, so it changes only when both have
changed. A strike that moves one storage node, which the loop then restores,
leaves Q floating on its own capacitance for that time rather than driving it
to the wrong rail. The C-element PMOS are 0.35 um long, because at 0.18 um
the stack was the largest single leak of the worst hold state and the cell
leaked 1.03 times dlxtp_1 at ss 100 C (``signoff sim signoff/purlin.toml
leak_dice_lat_1`` on that layout, a run that was not kept). The output load
never reaches the storage loop.

Upsetting pairs
---------------

One strike on a node cannot flip the cell, but two nodes struck together can.
The bench benches/pair_strike_dice_lat_1.sp strikes every pair at 150 fC per
node while the latch holds, and signoff runs it at tt and ss. Besides the
same-value pairs (n0 with n2, n1 with n3), a neighbouring pair upsets the cell
when node k is at 0 and pushed up while node k+1 is at 1 and pushed down. The
other direction recovers. On the layout this means that a track through the
p+ drain of node k and the n+ drain of node k+1 is as dangerous as one through
the two p+ or the two n+ drains of a same-value pair.

The devices are split into two halves so that no such pair shares one:

- the n0 and n1 pull-ups, the n0 and n3 pull-downs and access devices, and
  the NMOS of the D0 and DB3 drivers in one half,
- the n2 and n3 pull-ups, the n1 and n2 pull-downs and access devices, and
  the NMOS of the D2 and DB1 drivers in the other.

A data net pulled below ground acts on its storage node as a strike on that
node would, so each driver's NMOS drain sits in its node's half.

Layout
------

The cell is three stacked regions, each in a closed guard ring.

.. list-table::
   :header-rows: 1

   * - Region, bottom to top
     - Ring
     - Rows
   * - B
     - ptap, on the VGND rail
     - n1 access and pull-down, n2 pull-down and access, DB1 and D2 NMOS,
       DE NMOS
   * - P
     - ntap in one nwell, fed from the VPWR bus, with a tap bar on each side
       of the driver rows
     - n3 and n2 pull-ups, DB1 and D2 PMOS, DE PMOS, C-element PMOS, DB3 and
       D0 PMOS, n1 and n0 pull-ups
   * - A
     - ptap, fed from the VGND bus
     - n0 pull-down and access, n3 access and pull-down, DB3 and D0 NMOS,
       C-element NMOS

Each row is one strip of one or two fingers. A storage strip pairs a node's
pull-down with that node's own access device, so the shared middle diffusion
is the node itself and no strip holds drains of two storage nodes. A
strip's centred terminal lands with a stacked via on its own vertical met2
bus, its outer terminals reach their buses with horizontal met1 stubs, and
its gates are contacted above and below the strip. Devices of different
widths do not share a diffusion. The series nodes of the C-element (QP and
QN) stay on li1. The buses sit on the 0.46 um met2 grid: D, DB1 and DB3 (one
column, split between the halves), GATE, n1, n3, VGND, VPWR, n2 and n0 (one
column), D2 and D0 (one column), DE and Q from left to right, an order in
which no two stubs of one row cross. The storage nodes are labelled n0 to n3
on their buses.

The nwell spans the full cell width and ends more than 1.27 um from the top
and bottom edges, so it merges with a neighbouring bit's well and clears the
rows above and below. A block that places other cells beside this one keeps
a halo of at least 0.34 um (one site is enough), so no n+ diffusion comes
within difftap.9 of the well at the side edges. The p+ implant of the two
ptap rings reaches 0.125 um past the left and right edges, where it merges
with the neighbouring bit's ring. The top ring has no well above it and sits
0.32 um or more below the VPWR edge, so a flipped neighbour's well that
crosses that edge by up to 0.19 um still clears it.

The tap bars tie the PMOS well between the storage rows and the driver rows,
so a strike that lifts the well potential under one pull-up row is held back
before it reaches the other.

The driver rows keep the two pull-up rows apart, so the closest upsetting
pairs are P0-P2 and P1-P3 at 10.700 um, and the nearest forward pair is P3-N0
at 13.335 um (``$PYTHON_EXE tools/pair_separation.py build/gds/dice_lat_1.gds
dice_lat_1``). tests/layout_rules.test requires at least 2.5 um, which holds
only while one row lies between the drains of every upsetting pair.

Leakage and hardness
--------------------

doc/datasheets/dice_lat_1.rst gives the hold leakage of every state at tt, ss
and ff 125 C beside dlxtp_1, the critical charge of every storage node, the
strikes at ten times the critical charge of ref_lat_1 and the least critical
charge over every net. In signoff's run at commit "dice_lat_1 with one data
net per access device and a C-element output, chosen by a variant study that
strikes every net" the worst hold state leaks 0.514 times dlxtp_1's worst in
the same deck at tt and 0.990 times at ss 100 C, no single storage node
flipped up to 500 fC while the latch holds with GATE from an ideal source
(behind the kit's buf_1, n1 upsets it at 463 fC at tt and 443 fC at ss,
doc/strike.rst), no strike time across GATE's fall upset the cell at the test
charge, and Q did not cross mid-rail after any single-node strike at the test
charge. Over every net of the cell the least
critical charge is 570 fC at tt and 562.5 fC at ss, both on a storage node at
0 pushed up by a 50 ps pulse. No data net flipped the cell up to 2 pC, D
itself only at 1.69 pC pushed up, and none of the 24 fixed strikes that upset
the first dice_lat_1 upsets this one. doc/strike.rst describes the strike
benches.

Variants
--------

The first dice_lat_1 fed the access devices of n1 and n3 from one DB net and
those of n0 and n2 from D. A strike that pulls such a shared net below
ground opens both of its access devices while GATE is low and writes a
same-value pair, which the loop cannot restore. On the schematic the first
cell flipped at 48 fC at ss through DB, below the test charge. The same
sharing made the strike window across GATE's fall, and Q followed n1 alone.

Eight circuits were compared on their schematics with the benches of
signoff/dice_lat_1_variants.toml (``make variant-study``, which runs
tools/variant_study.tcl): the first circuit (shared_db), DB split into one
inverter per access device (split_db), a data net of its own for every access
device (own_nets), a write through n0 from D and through n1 and n3 from their
own inverters with n2 left to the loop (three_access), and each of these with
Q from a C-element of n1 and n3 (suffix _c). strike_nets_dice_lat_1 strikes
every net but the supplies and Q, for each stored value, each level of D
(driven through 5 kOhm) and pulse falls of 50 ps and 200 ps, toward the other
rail and, for a net at 0, below ground. A net is pushed up only if it has a
p+ diffusion and down only if it has an n+ one. Each case is struck on a grid
from 1 fC to 2 pC and then bisected in 6 halvings. Leakage is the worst hold
state of leak_dice_lat_1, beside dlxtp_1 in the same deck. The timing bench
gives D to Q and setup at 0.04 ns slews and 1.5 fF, and the write bench writes
both values in a 0.5 ns GATE pulse with D from an ideal source and from the
kit's inv_1.

From ``make variant-study`` on the files of commit "dice_lat_1 with one data
net per access device and a C-element output, chosen by a variant study that
strikes every net"; the column of fixed strikes was added at commit "Variant
table, the new dice_lat_1 in the docs and datasheet, and the review of the
storage circuit change" and read from the same runs (``tclsh
tools/variant_study.tcl -from build/variants``). The least charge names the
net that gave it, and the fixed strikes are those of
tests/cases/strike_nets/fixed_cases.txt that still upset the variant.

.. list-table:: dice_lat_1 variants at schematic level
   :header-rows: 1

   * - Variant
     - Devices
     - Least charge tt (fC)
     - Least charge ss (fC)
     - Fixed strikes that upset, tt / ss
     - Window tt / ss (ps)
     - Q glitch tt / ss (ps)
     - Hold leakage tt (pW, x dlxtp_1)
     - Hold leakage ss (pW, x dlxtp_1)
     - D to Q rise tt (ps)
     - D to Q fall tt (ps)
     - Setup tt (ps)
     - Write errors tt / ss
   * - shared_db
     - 16
     - 242 (d)
     - 48.1 (db)
     - 11 of 14 / 12 of 14
     - 275 / 300
     - 321 / 371
     - 9.61 (0.768)
     - 3.70 (0.390)
     - 154
     - 203
     - 135
     - 1 / 1
   * - shared_db_c
     - 18
     - 252 (d)
     - 52.3 (db)
     - 11 of 14 / 12 of 14
     - 275 / 325
     - 0 / 0
     - 9.61 (0.768)
     - 3.66 (0.386)
     - 230
     - 242
     - 130
     - 1 / 1
   * - split_db
     - 18
     - 242 (d)
     - 90.6 (d)
     - 2 of 24 / 2 of 24
     - 0 / 0
     - 321 / 372
     - 11.7 (0.933)
     - 4.42 (0.466)
     - 130
     - 185
     - 124
     - 0 / 0
   * - split_db_c
     - 20
     - 252 (d)
     - 92.2 (d)
     - 2 of 24 / 2 of 24
     - 0 / 0
     - 0 / 0
     - 11.7 (0.933)
     - 4.38 (0.462)
     - 199
     - 217
     - 119
     - 0 / 0
   * - own_nets
     - 24
     - 1610 (n2)
     - 1470 (n2)
     - 0 of 24 / 0 of 24
     - 50.0 / 50.0
     - 321 / 371
     - 7.79 (0.623)
     - 4.52 (0.477)
     - 147
     - 233
     - 175
     - 0 / 0
   * - own_nets_c
     - 26
     - 1440 (n3)
     - 1520 (n1)
     - 0 of 24 / 0 of 24
     - 0 / 0
     - 0 / 0
     - 6.59 (0.527)
     - 4.14 (0.437)
     - 335
     - 277
     - 174
     - 0 / 0
   * - three_access
     - 17
     - 1520 (n3)
     - 1280 (d)
     - 0 of 24 / 0 of 24
     - 0 / 0
     - 330 / 388
     - 7.69 (0.615)
     - 7.05 (0.744)
     - 126
     - 219
     - 183
     - 0 / 0
   * - three_access_c
     - 19
     - 1340 (n3)
     - 1230 (n1)
     - 0 of 24 / 0 of 24
     - 0 / 0
     - 0 / 0
     - 7.71 (0.617)
     - 8.16 (0.862)
     - 220
     - 258
     - 191
     - 0 / 0

With their drivers at the storage sizes, own_nets missed the setup bound, and
three_access missed it and could not write a 0 at ss. Their drivers were
widened and shortened (hvt W 1.0 L 0.25, and a standard-threshold PMOS for
DE), and in three_access n2's pull-down was widened and n3's pull-up
shortened, until both wrote and met the bound. The runs of those sizing steps
were not kept. The wider drivers read less leakage in the kit's models, not
more (Known limits).

We chose own_nets_c. The rule was the best least charge over every net among
the variants that write both values at tt and ss, whose worst hold state stays
below dlxtp_1's at tt and ss and within 25 % of the first cell's at tt (here
its schematic figure, 9.61 pW), and whose setup at tt is at most 1.5 times the
first cell's (135 ps on the schematic). The first circuit and shared_db_c fail
the write from inv_1, and every variant with a shared data net flips at
252 fC or less at tt and 92 fC or less at ss through D or DB. Of the rest,
own_nets and own_nets_c tie within the bisection's step, which is 15.6 fC
between 1 and 2 pC (1470 against 1440 fC at their worse corner), and both
beat three_access_c (1230 fC) and three_access (1280 fC). The tie goes to the
C-element, which takes the Q glitch from 321 ps to none. The cost is ten
more devices than the first cell and a slower Q.

On its extracted layout own_nets_c keeps the locked rows, but two figures
moved against it. The least charge over every net falls to 562.5 fC at ss, on
a storage node at 0 pushed up. The setup of the timing bench at tt is 580 ps
against the first cell's 262 ps (the same bench on its extraction at main
7eb234a), over the 1.5 bound, because the cell is 29 um tall and D0 and D2 are
two stages from D. Both are listed in signoff/pending for the dense redraw.

Known limits
------------

- The area is large for a latch, because the strip drawer places at most two
  strips in a row. The dense row generator redraws this circuit.
- The data-driver PMOS read far less off-current in the kit's models than
  devices at W 0.42. A lone off hvt PMOS at L 0.25 reads 1.80 pA at W 0.42 and
  0.023 pA at W 1.0 at tt (3.12 and 1.75 pA at ss 100 C), and a pfet_01v8 at L
  0.25 reads 2.94 pA at W 0.42 and 0.032 pA at W 1.26 (14.3 and 2.64 pA at
  ss), all at 1.8 V (``signoff sim signoff/dice_lat_1_variants.toml
  pmos_width_bins --at vdd=1.8`` at commit "Variant table, the new dice_lat_1
  in the docs and datasheet, and the review of the storage circuit change").
  Scaled by width from W 0.42, the three off driver PMOS of the worst state
  would add about 31 pW at tt, and that state would read about 37 pW, three
  times dlxtp_1's. The leakage rows and the choice above take the kit's models
  as they are, as signoff does, and the driver sizes stay open in
  signoff/pending.
- Q rises through two hvt PMOS at L 0.35 in series, so D to Q rises in 0.76 ns
  into 1.5 fF at tt (timing_dice_lat_1) against 0.37 ns for the first cell
  (the same bench on its extraction at main 7eb234a), and the Liberty allows
  at most 12.2 fF on Q at tt and 6.7 fF at ss (doc/characterisation.rst).
- The nets bench strikes at one time in the hold, 0.97 ns after GATE's fall;
  the fixed cases add 0.3 ns and 2.4 ns.
