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

The cell is 6.90 um wide (one bit pitch) and 17.00 um tall, a footprint of
117.3 um2. Signoff's area figure, 124.98 um2, is the drawn extent, which also
counts the rails and implants that reach past the edges.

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
     - write access gated by GATE, D into n0 and n2, DB into n1 and n3
   * - MPI, MNI
     - pfet_01v8_hvt, nfet_01v8
     - 0.42 / 0.35, 0.42 / 0.18
     - DB = !D
   * - MPO, MNO
     - pfet_01v8_hvt, nfet_01v8
     - 0.42 / 0.18, 0.42 / 0.18
     - Q = !n1

Writes use NMOS access devices only. While GATE is high, the two access
devices on the nodes that must fall pull them to ground, which turns on the
pull-ups of the other two nodes, so the weak threshold drop on a rising node
does not matter. Transmission gates would add an off PMOS in every hold state.
The channel lengths come from the study in doc/leakage.rst, which also gives
the hold-leakage budget of this cell. Q is buffered from n1, so the output
load never reaches the storage loop.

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

- the n0 and n1 pull-ups, the n0 and n3 pull-downs and the n0 and n3 access
  devices in one half,
- the n2 and n3 pull-ups, the n1 and n2 pull-downs and the n1 and n2 access
  devices in the other.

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
     - n2 access and pull-down, n1 access and pull-down, DB and Q NMOS
   * - P
     - ntap in one nwell, fed from the VPWR bus, with a tap bar between
       neighbouring rows
     - n2 and n3 pull-ups, DB and Q PMOS, n0 and n1 pull-ups
   * - A
     - ptap, fed from the VGND bus
     - n0 access and pull-down, n3 access and pull-down

Every row is one two-finger strip. A storage strip pairs a node's pull-down
with that node's own access device, so the shared middle diffusion is the
node itself and no strip holds drains of two storage nodes. The middle
terminal lands with a stacked via on its own vertical met2 bus, its outer terminals reach their buses with
horizontal met1 stubs, and its two gates are contacted above and below the
strip. The buses sit on the 0.46 um met2 grid: D, n0 and n2 (one column,
split between the P rows), GATE, DB, VPWR, n1, n3, VGND and Q from left to
right, an order in which no two stubs of one band cross. The storage nodes are
labelled n0 to n3 on their buses.

The nwell spans the full cell width and ends more than 1.27 um from the top
and bottom edges, so it merges with a neighbouring bit's well and clears the
rows above and below. A block that places other cells beside this one keeps
a halo of at least 0.34 um (one site is enough), so no n+ diffusion comes
within difftap.9 of the well at the side edges. The p+ implant of the two
ptap rings reaches 0.125 um past the left and right edges, where it merges
with the neighbouring bit's ring. The top ring has no well above it and sits
0.32 um or more below the VPWR edge, so a flipped neighbour's well that
crosses that edge by up to 0.19 um still clears it.

The tap bars tie the PMOS well between the storage rows, so a strike that
lifts the well potential under one pull-up row is held back before it
reaches the other.

The inverter row and the two tap bars keep the pull-up rows apart, so the
closest upsetting pairs are P0-P2 and P1-P3 at 3.600 um, and the nearest
forward pair is P3-N0 at 6.585 um (``$PYTHON_EXE tools/pair_separation.py
build/gds/dice_lat_1.gds dice_lat_1``). tests/layout_rules.test requires at
least 2.5 um, which holds only while one row lies between the drains of every
upsetting pair.

Leakage and hardness
--------------------

doc/datasheets/dice_lat_1.rst gives the hold leakage of every state at tt, ss
and ff 125 C beside dlxtp_1, the critical charge of every storage node and
the strikes at ten times the critical charge of ref_lat_1. The worst hold
state leaks 0.76 times dlxtp_1's worst in the same deck at tt, and no single
node flipped up to 500 fC while the latch holds. Two weaknesses remain. A
strike in the last 375 ps (tt) to 425 ps (ss) before GATE closes can upset
the cell, because the access devices still join n1 and n3 through db. And Q
follows n1 alone, so a strike that the loop recovers from still sends a glitch
of up to 584 ps (tt) to the output. doc/strike.rst describes the strike
benches.

Known limits
------------

- The area is large for a latch, because each row holds one strip. Two strips
  per row need a bus order in which their stubs do not cross, which this
  first layout does not attempt.
- Every device is at the least width, so Q is a weak driver: D to Q takes
  0.46 ns into 4 fF at tt, and max_capacitance is 35 fF
  (doc/characterisation.rst).
