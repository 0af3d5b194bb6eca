Channel-length leakage
======================

The devices of dice_lat_1 are all drawn at W 0.42 um, which is the least gate
width the SKY130 periphery design rules allow outside a standard-cell area
(difftap.2). The 0.36 um minimum applies only inside areaid.sc. With the width
fixed, the channel length is the one free choice for hold leakage. We measured
the off-current of a lone sky130_fd_pr__nfet_01v8 and a lone
sky130_fd_pr__pfet_01v8_hvt over seven lengths and chose L for each device role
from the result.

Bench
-----

Each device has its gate and body tied to its source and 1.8 V across drain
and source. The off-current is the magnitude of the current in the drain
supply, so it includes GIDL and the drain junction as well as the channel. The
bench uses the kit's combined models, gmin and abstol of 1e-15 and one thread,
and steps L inside a single ngspice session per corner. The table is made by::

    make length-study

which runs about 20 s and leaves the per-corner decks and logs under
build/length_study. The judged leakage corners are tt 25 C and ss 100 C at
1.8 V. We add ff 125 C at 1.8 V as the hot, fast bound.

Every length has a model bin at W 0.42 um for both devices, and no point
reported a missing bin. ngspice takes the bin whose upper length limit equals
L, as the bin column shows.

Results
-------

Off-current in pA. A mark (w) means the BSIM4 parameter check warns about the
parameter set at that point, and (r) means the check refuses it (see below).

.. list-table::
   :header-rows: 1

   * - Device
     - L (um)
     - Model bin L (um)
     - tt 25 C
     - ss 100 C
     - ff 125 C
   * - nfet_01v8
     - 0.15
     - 0.15 to 0.18
     - 0.0420
     - 0.124 (w)
     - 64.5 (w)
   * - nfet_01v8
     - 0.18
     - 0.15 to 0.18
     - 0.0146
     - 0.0144 (w)
     - 25.7
   * - nfet_01v8
     - 0.25
     - 0.18 to 0.25
     - 0.226
     - 6.51
     - 71.0
   * - nfet_01v8
     - 0.35
     - 0.25 to 0.5
     - 0.177
     - 4.65
     - 48.2
   * - nfet_01v8
     - 0.4
     - 0.25 to 0.5
     - 0.148
     - 4.23
     - 36.8
   * - nfet_01v8
     - 0.45
     - 0.25 to 0.5
     - 0.125
     - 3.79
     - 29.0
   * - nfet_01v8
     - 0.5
     - 0.25 to 0.5
     - 0.107
     - 3.40
     - 23.7
   * - pfet_01v8_hvt
     - 0.15
     - 0.15 to 0.18
     - 2.26
     - 2.66
     - 164
   * - pfet_01v8_hvt
     - 0.18
     - 0.15 to 0.18
     - 1.81
     - 2.04
     - 30.1
   * - pfet_01v8_hvt
     - 0.25
     - 0.18 to 0.25
     - 1.81
     - 2.20
     - 4.63
   * - pfet_01v8_hvt
     - 0.35
     - 0.25 to 0.5
     - 1.15
     - 1.47 (w)
     - 1.57
   * - pfet_01v8_hvt
     - 0.4
     - 0.25 to 0.5
     - 0.932
     - 11344200 (w)
     - 1.17
   * - pfet_01v8_hvt
     - 0.45
     - 0.25 to 0.5
     - 0.763
     - 7368820 (r)
     - 0.932
   * - pfet_01v8_hvt
     - 0.5
     - 0.25 to 0.5
     - 0.626
     - 0.753 (r)
     - 0.767

The nfet current is not monotonic in L. Inside the 0.18 to 0.25 um bin it
rises about fifteen times from L 0.18 to L 0.25 at tt 25 C, and then falls
again with length in the next bin. L 0.18 is the lowest point at both judged
corners. About 12 fA of every nfet figure is a drain junction term that does
not change with corner or temperature (10 fA plus gmin across 1.8 V, read from
the device operating point), so the nfet at L 0.18 sits close to that floor.

The pfet current is mostly GIDL. The runner prints the GIDL part separately,
and at tt 25 C it is 0.615 of the 0.626 pA at L 0.5 and 2.25 of the 2.26 pA at
L 0.15. GIDL changes little with temperature, which is why the pfet figures at
ss 100 C are close to those at tt 25 C. At tt 25 C an off pfet leaks about 40
times as much as an off nfet of the chosen lengths, so the off PMOS set the
hold leakage of the latch.

Model parameter check
---------------------

The ngspice start-up settings shipped with the PDK turn off the BSIM4
parameter check. We run the check for each device and length before the
measured op, with the other device parked at L 0.25 um, and report what it
says. The measured op itself runs unchecked, so a refused point still has a
figure, marked in the table.

- At ss the nfet bin 0.15 to 0.18 has a negative Eta0 at L 0.15 and 0.18,
  and a negative Nfactor at L 0.18. The same bin draws no remark at tt, and at
  ff only L 0.15 warns (Eta0). A negative Eta0 makes the threshold rise with
  drain voltage, so the low ss figures of this bin should be read with care.
- At ss the pfet at L 0.35 has a negative Pscbe2. This parameter acts on
  output resistance in saturation, not on the off state.
- Further up the same bin the ss parameter set breaks down. At L 0.4 the
  check only warns (A2, Pscbe2), yet the unchecked op gives 11 uA, six orders
  above its neighbours. At L 0.45 and 0.5 the check refuses the set, because
  Dsub and Pclm are negative, and L 0.45 again gives microamperes. The
  0.753 pA at L 0.5 looks plausible only by chance, so we do not use any
  pfet_01v8_hvt length above 0.35 um in this bin.

Chosen lengths
--------------

Leakage at tt 25 C and ss 100 C decides. Speed is a second concern for the
storage devices and the inverter that makes the D complement. The output
inverter drives the cell output, so its PMOS is allowed to trade leakage for
drive.

.. list-table::
   :header-rows: 1

   * - Role
     - Device
     - L (um)
     - Reason
   * - Storage pull-up
     - pfet_01v8_hvt
     - 0.35
     - The longest length whose ss parameter set gives sane currents (1.15 pA
       at tt 25 C, 1.47 pA at ss 100 C). L 0.4 to 0.5 would leak less at
       tt 25 C but rest on the broken ss set described above.
   * - Storage pull-down
     - nfet_01v8
     - 0.18
     - Lowest at tt 25 C (0.0146 pA against 0.107 pA at L 0.5) and at ss
       100 C, and short. The ss figure carries check warnings, see the note
       after this table.
   * - Write access, gated by GATE
     - nfet_01v8
     - 0.18
     - Lowest at both judged corners, and the short channel helps the write.
   * - D-complement inverter PMOS
     - pfet_01v8_hvt
     - 0.35
     - Static in hold, so it leaks like a storage device.
   * - D-complement inverter NMOS
     - nfet_01v8
     - 0.18
     - As the storage pull-down.
   * - Output inverter PMOS
     - pfet_01v8_hvt
     - 0.18
     - Drive. By 1/L scaling it gives about 1.9 times the drive of L 0.35 for
       1.6 times the tt 25 C leakage (1.81 pA against 1.15 pA). L 0.15 would
       add about 20 % drive for 25 % more leakage at tt 25 C and 5 times more
       at ff 125 C.
   * - Output inverter NMOS
     - nfet_01v8
     - 0.18
     - Lowest leakage and short, so nothing to trade.

The nfet choice leans on tt 25 C, where the L 0.18 parameter set is clean.
At ss 100 C the figure for L 0.18 carries the Eta0 and Nfactor warnings. At
ff 125 C, where L 0.18 draws no remark, L 0.18 and L 0.5 are within 10 % of
each other (25.7 and 23.7 pA), so the shorter device gives up little there.
Because the off PMOS dominate, the nfet length moves the hold leakage much
less than the pfet length does.

Hold leakage budget
-------------------

In any hold state of dice_lat_1 two storage pull-ups are off with the full
supply across them, and so is one PMOS of each inverter in the worst input
state. The worst state therefore has three off PMOS at L 0.35 and the output
PMOS at L 0.18, about 3 x 1.15 + 1.81 = 5.3 pA at tt 25 C, or 9.5 pW at
1.8 V, with the off NMOS adding well under 1 %. The kit's dlxtp_1 is put at
about 12.5 pW in its worst hold state at the same corner, which we have not
measured here yet, so the budget sits near 0.76 of it. The leakage bench of
dice_lat_1 will measure both in one deck.
