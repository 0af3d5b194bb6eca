Channel-length leakage
======================

The storage and access devices of dice_lat_1 are drawn at W 0.42 um, which is
the least gate width the SKY130 periphery design rules allow outside a
standard-cell area (difftap.2). The first dice_lat_1 had every device at that
width, and this study set its lengths; the present cell keeps them for its
storage and access devices and sizes its data drivers and output stage in
doc/dice_lat_1.rst. The 0.36 um minimum applies only inside areaid.sc. With the width
fixed, the channel length is the one free choice for hold leakage. We measured
the off-current of a lone sky130_fd_pr__nfet_01v8 and a lone
sky130_fd_pr__pfet_01v8_hvt over thirteen lengths and chose L for each device role
from the result.

Bench
-----

Each device has its gate and body tied to its source and 1.8 V across drain
and source. The off-current is the magnitude of the current in the drain
supply, so it includes GIDL and the drain junction as well as the channel. The
bench uses the kit's FET models (doc/characterisation.rst, Models), gmin and
abstol of 1e-15 and one thread, and steps L inside a single ngspice session
per corner. The table is made by::

    make length-study

which took 3.2 s on two cores (``taskset -c 6,7``) at commit "Constraint
searches start from a bracket around a predicted value", against 23.2 s with
the whole combined library at main ce4a9b9 on the same cores, and gave the
same table byte for byte. It leaves the per-corner decks and logs under
build/length_study. The judged
leakage corners are tt 25 C and ss 100 C at 1.8 V. We add ff 125 C at 1.8 V
as the hot, fast bound.

Every length has a model bin at W 0.42 um for both devices, and no point
reported a missing bin. ngspice takes the bin whose upper length limit equals
L, as the bin column shows.

Results
-------

The tables below are the runner's output of ``make length-study`` at main
3f6df15, copied as printed. A star marks a point where the BSIM4 parameter check warns about
the parameter set, and an exclamation mark a point where it refuses it (see
below).

::

    off-current (drain supply), pA, W 0.42 um, |VDS| 1.8 V
    device          L um  bin L um        tt 25 C      ss 100 C      ff 125 C
    nfet_01v8       0.15  0.15-0.18       0.0420         0.124*         64.5*
    nfet_01v8       0.17  0.15-0.18       0.0179        0.0212*         34.3 
    nfet_01v8       0.18  0.15-0.18       0.0146        0.0144*         25.7 
    nfet_01v8       0.19  0.18-0.25       0.0205         0.219          17.7 
    nfet_01v8       0.25  0.18-0.25        0.226          6.51          71.0 
    nfet_01v8       0.34  0.25-0.5         0.184          4.72          51.1 
    nfet_01v8       0.35  0.25-0.5         0.177          4.65          48.2 
    nfet_01v8       0.36  0.25-0.5         0.171          4.57          45.6 
    nfet_01v8       0.38  0.25-0.5         0.159          4.40          40.9 
    nfet_01v8        0.4  0.25-0.5         0.148          4.23          36.8 
    nfet_01v8       0.45  0.25-0.5         0.125          3.79          29.0 
    nfet_01v8        0.5  0.25-0.5         0.107          3.40          23.7 
    nfet_01v8        1.0  0.5-1           0.0986          3.35*         18.1 
    pfet_01v8_hvt   0.15  0.15-0.18         2.26          2.66           164 
    pfet_01v8_hvt   0.17  0.15-0.18         1.95          2.23          48.1 
    pfet_01v8_hvt   0.18  0.15-0.18         1.81          2.04          30.1 
    pfet_01v8_hvt   0.19  0.18-0.25         1.81          2.23          20.4 
    pfet_01v8_hvt   0.25  0.18-0.25         1.81          2.20          4.63 
    pfet_01v8_hvt   0.34  0.25-0.5          1.20          1.41*         1.69 
    pfet_01v8_hvt   0.35  0.25-0.5          1.15          1.47*         1.57 
    pfet_01v8_hvt   0.36  0.25-0.5          1.10          2.09*         1.47 
    pfet_01v8_hvt   0.38  0.25-0.5          1.01           619*         1.30 
    pfet_01v8_hvt    0.4  0.25-0.5         0.932      11300000*         1.17 
    pfet_01v8_hvt   0.45  0.25-0.5         0.763       7370000!        0.932 
    pfet_01v8_hvt    0.5  0.25-0.5         0.626         0.753!        0.767 
    pfet_01v8_hvt    1.0  0.5-1            0.684         0.641         0.731 

    GIDL part of the pfet current, pA
    device          L um  bin L um        tt 25 C      ss 100 C      ff 125 C
    pfet_01v8_hvt   0.15  0.15-0.18         2.25          2.58          1.89 
    pfet_01v8_hvt   0.17  0.15-0.18         1.93          2.15          1.68 
    pfet_01v8_hvt   0.18  0.15-0.18         1.80          1.97          1.59 
    pfet_01v8_hvt   0.19  0.18-0.25         1.80          2.17          1.50 
    pfet_01v8_hvt   0.25  0.18-0.25         1.80          2.17          1.50 
    pfet_01v8_hvt   0.34  0.25-0.5          1.18          1.31*         1.08 
    pfet_01v8_hvt   0.35  0.25-0.5          1.13          1.25*         1.03 
    pfet_01v8_hvt   0.36  0.25-0.5          1.09          1.19*        0.996 
    pfet_01v8_hvt   0.38  0.25-0.5          1.00          1.08*        0.925 
    pfet_01v8_hvt    0.4  0.25-0.5         0.920         0.928*        0.860 
    pfet_01v8_hvt   0.45  0.25-0.5         0.751         0.747!        0.724 
    pfet_01v8_hvt    0.5  0.25-0.5         0.615         0.607!        0.614 
    pfet_01v8_hvt    1.0  0.5-1            0.672         0.628         0.707 

The nfet current is not monotonic in L. Inside the 0.18 to 0.25 um bin it
rises eleven times from L 0.19 to L 0.25 at tt 25 C (0.0205 to 0.226 pA), and
then falls again with length in the next bin. L 0.18 is the lowest point at
both judged corners, and it is the upper end of its bin: at L 0.19 the next
bin gives fifteen times the ss figure. LVS compares drawn sizes within 1 % and
the layout grid is 5 nm, so a drawn length other than 0.18 would fail LVS.
About 12 fA of every nfet figure is a drain junction term that does not change
with corner or temperature (10 fA plus gmin across 1.8 V, read from the device
operating point), so the nfet at L 0.18 sits close to that floor.

The pfet current is mostly GIDL. The runner prints the GIDL part separately,
and at tt 25 C it is 0.672 of the 0.684 pA at L 1.0 and 2.25 of the 2.26 pA
at L 0.15. GIDL changes little with temperature, which is why the pfet figures at
ss 100 C are close to those at tt 25 C. At tt 25 C an off pfet at L 0.35
leaks about 80 times as much as an off nfet at L 0.18 (1.15 against
0.0146 pA), so the off PMOS set the hold leakage of the latch.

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
- At ss the pfet from L 0.34 to 0.4 has a negative Pscbe2. This parameter
  acts on output resistance in saturation, not on the off state.
- Further up the 0.25 to 0.5 um bin the ss parameter set breaks down without
  a refusal. The off-current is 1.47 pA at L 0.35, 2.09 pA at L 0.36, 619 pA
  at L 0.38 and 11 uA at L 0.4, where the check still only warns. From L 0.45
  the check refuses the set, because Dsub and Pclm are negative, and the
  0.753 pA at L 0.5 looks plausible only by chance. We use no pfet_01v8_hvt
  length above 0.35 um in this bin.
- The 0.5 to 1 um bin is clean at L 1.0 for the pfet at every corner, and
  its current hardly changes with corner or temperature. It is too slow for
  the storage loop, as the choice below explains.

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
     - Lowest point of the 0.25 to 0.5 um bin whose ss set gives sane
       currents (1.15 pA at tt 25 C, 1.47 pA at ss 100 C). L 1.0 leaks less
       but is too slow, see below.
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
     - Static in hold, so it leaks like a storage device. It also drives DB
       into two access devices during a write, so it cannot be much weaker.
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

A write ends when the pull-ups of the rising nodes take over from the access
devices, which only bring a rising node to a threshold below the supply. We
tried the storage pull-ups and the D-complement PMOS at L 1.0, where the
pfet leaks 0.684 pA at tt 25 C and its ss set is clean. That layout was built
and run through signoff run signoff/purlin.toml, then dropped. In the
pair-strike bench at ss 100 C a 0.8 ns GATE pulse left the stored 0
unfinished 0.6 ns after GATE fell, and the two reverse pairs of the stored 1
had not recovered 2 ns after the strike. A 3 ns transient of that extracted
cell at tt 25 C showed DB sagging to 0.6 V while the weak inverter charged
the access devices. With L 0.35 the same bench passes at tt and ss, so we
keep it.

L 0.35 is 0.01 um short of the point where the ss set goes wrong without a
refusal. LVS holds every drawn length to its schematic value within 1 %,
which on the 5 nm grid means exactly 0.35 um, so no layout can drift into
the faulty range unnoticed.

Hold leakage budget
-------------------

In any hold state of the first dice_lat_1 two storage pull-ups were off with
the full supply across them, and so was one PMOS of each inverter in the worst
input state. Its worst state (D&!GATE&!Q) therefore had three off PMOS at L
0.35 and the output PMOS at L 0.18. From the tt 25 C column of the study that
is 3 x 1.15 + 1.81 = 5.26 pA, or 9.5 pW at 1.8 V. Its six off NMOS (the four
access devices and two pull-downs) add 6 x 0.0146 = 0.088 pA, which is 1.7 %
more. The leakage bench at main 7eb234a gave 9.44 pW for this state at tt
25 C and 1.8 V, and 12.4 pW for the worst hold state of the kit's dlxtp_1 as
extracted, a ratio of 0.764.

The present dice_lat_1 (doc/dice_lat_1.rst) keeps the same storage devices
and worst state, now with D high, 0 stored, DB1, DB3 and DE low and D0 and D2
high. Off with the full supply across them are the two storage pull-ups, the
C-element's PMOS stack, the DB1, DB3 and DE driver PMOS, the four access
devices, two pull-downs and the D0 and D2 driver NMOS. The bench's sum of
these devices standing alone (benches/variants/own_nets_c/offsum.sp) equals
the cell's state within 0.004 % at tt and ss. The storage pull-ups and the
stack carry nearly all of it at tt, because the wide driver PMOS read almost
no off-current in the kit's models, which doc/dice_lat_1.rst (Known limits)
questions.

The locked leakage rows judge every corner at 1.8 V, which is why the study
runs ss at 1.8 V too. The ss Liberty leakage is at the corner's own 1.6 V. We
ran the leakage bench at ss 100 C at both supplies (``signoff sim
signoff/purlin.toml leak_dice_lat_1 --corner ss --at vdd=1.6,1.8`` at main
663430e). Over the four hold states of dice_lat_1 the leakage power is 1.4 to
1.7 times lower at 1.6 V, and the current (power over supply) 1.2 to 1.5
times lower. The worst state gives 15.66 pW against 26.2 pW. A hand sum that
checks a Liberty state must therefore use figures taken at that state's
supply.

Hot corner
----------

The hold-leakage bench of dice_lat_1 holds every hold state of our cell and of
the kit's dlxtp_1 in one deck, and signoff runs it at tt and ss, both at
1.8 V. ``make leakage-hot`` runs the same deck at ff, 125 C and 1.8 V outside
signoff, as the hot and fast bound. The runner gives the deck the header that
signoff would give it: the kit's models, gmin and abstol of 1e-15, the
supply, and the netlists of both cells from ``signoff extract``. Its models
are the FET files of the corner (doc/characterisation.rst, Models) and the
special FETs of the kit's standard cells, where signoff loads the whole
combined library. ``tclsh tools/leakage_hot.tcl -check``, which ``make
leakage-check`` runs, wrote its nine figure files identical byte for byte
with either, and took 11.8 s at commit "Constraint searches start from a
bracket around a predicted value" against 56.7 s at main ce4a9b9
(``taskset -c 6,7``). ngspice
runs with one thread and with the kit's start-up file as .spiceinit, which
selects the HSPICE compatibility mode that the models are written for. When we
ran the deck that ``make leakage-hot`` writes without that file, at main
663430e, the worst state of dice_lat_1 came out at 469 pW instead of 276 pW,
so the runner refuses a log that does not show the mode. It also fails when a
figure is missing, unreadable or printed twice, when ngspice reports an error,
and when a state does not read back its stored value. The figures are left in
build/leakage_hot/BENCH.txt as well, and those of the runs described in the
next section in build/leakage_hot/BENCH_REFERENCE_CORNER.txt.

.. leakage-hot leak_dice_lat_1 begin

Written by ``make leakage-hot`` (tools/leakage_hot.tcl) from
benches/leak_dice_lat_1.sp at ff, 125 C and 1.8 V, at commit "dice_lat_1 with
one data net per access device and a C-element output, chosen by a variant
study that strikes every net".

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - readback_errors
     - 0
   * - kit_readback_errors
     - 0
   * - d0_q0_pw
     - 273
   * - d0_q1_pw
     - 352
   * - d1_q0_pw
     - 392
   * - d1_q1_pw
     - 319
   * - worst_pw
     - 392
   * - best_pw
     - 273
   * - kit_d0_q0_pw
     - 2990
   * - kit_d0_q1_pw
     - 3590
   * - kit_d1_q0_pw
     - 3900
   * - kit_d1_q1_pw
     - 3800
   * - kit_worst_pw
     - 3900
   * - kit_best_pw
     - 2990
   * - ratio_to_kit
     - 0.100
   * - offsum_pw
     - 392
   * - offsum_error_pct
     - 0.000102

.. leakage-hot leak_dice_lat_1 end

The off-device sum (offsum_pw) adds the lone devices that are off in the
worst state, each with its schematic W and L and the diffusions the strip
drawer gives it. We took those diffusions off in the decks of ``signoff sim
signoff/purlin.toml leak_dice_lat_1`` at main 663430e, and the sum then read
1.85 % high at tt 25 C but 51 % low at ss 100 C, because the drain junctions
carry about half the cell's leakage there. signoff holds the sum within 10 %
at tt and ss.

The kit cell beside ours
------------------------

signoff supplies sky130_fd_sc_hd__dlxtp_1 to a bench as the extraction of the
kit's layout, which it matches to the kit's SPICE netlist, and drops a deck's
own include of that netlist. The judged comparison is therefore between two
extracted cells, each with the diffusion areas of its layout, which is the
fair one. ``make leakage-hot`` also runs the same deck at tt 25 C, ss 100 C
and ff 125 C (all 1.8 V) with dlxtp_1 taken from the kit's SPICE netlist
under ``$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice``, as a second
reference. The runner copies the cell's subcircuit out of that file and drops
the '#' from its inner net names, which is how the extraction names them and
how the deck reads its storage nodes back.

The two references differ only by the diffusions. The netlist gives each
device W and L but no ad, as, pd or ps, and the kit's device subcircuits take 0
for each, so no drain or source junction leaks. To show that this is the whole
difference, the runner also runs the extraction with those four parameters
taken out. That run gives the netlist's figures at every state and corner
within 0.01 %, and the runner fails where the two are more than 1 % apart. It
also fails where our own cell's figures move by more than 1 % between the runs
of one corner, since only the kit cell is swapped.

At tt 25 C the junctions hardly count, and the extraction reads 1 % to 3 %
below the netlist. At ss 100 C they carry a large share, and the extraction
reads 1.66 to 1.99 times the netlist. At ff 125 C the channel current
dominates again, and the extraction reads 3 % to 4 % above the netlist. Against
the netlist our worst state stands at 1.64 times dlxtp_1 at ss, where against
the extraction it stands at 0.990. The locked ratio row is judged by signoff
on the extracted cells. The kit's tt Liberty gives 8.62 pW for dlxtp_1's worst
state, below both simulations (12.4 and 12.5 pW) and above our 6.35 pW. The
datasheet quotes the extraction, the netlist and the Liberty side by side.

.. leakage-hot leak_dice_lat_1 kit netlist begin

Written by ``make leakage-hot`` (tools/leakage_hot.tcl) from
benches/leak_dice_lat_1.sp at 1.8 V, with sky130_fd_sc_hd__dlxtp_1 as signoff
extracts it, from the kit's SPICE netlist and as extracted without diffusion
areas, at commit "dice_lat_1 with one data net per access device and a
C-element output, chosen by a variant study that strikes every net".

.. csv-table:: sky130_fd_sc_hd__dlxtp_1 hold leakage (pW)
   :header: "Corner", "D", "Q", "Extracted", "Netlist", "No diffusions", "Extracted / netlist"

   "tt, 25 C", 0, 0, 9.83, 9.98, 9.98, 0.985
   "tt, 25 C", 0, 1, 5.76, 5.92, 5.92, 0.974
   "tt, 25 C", 1, 0, 12.4, 12.5, 12.5, 0.988
   "tt, 25 C", 1, 1, 8.22, 8.40, 8.40, 0.979
   "tt, 25 C", "worst", "", 12.4, 12.5, 12.5, 0.988
   "ss, 100 C", 0, 0, 31.4, 18.0, 18.0, 1.74
   "ss, 100 C", 0, 1, 28.0, 14.1, 14.1, 1.99
   "ss, 100 C", 1, 0, 35.3, 21.3, 21.3, 1.66
   "ss, 100 C", 1, 1, 31.7, 16.8, 16.8, 1.89
   "ss, 100 C", "worst", "", 35.3, 21.3, 21.3, 1.66
   "ff, 125 C", 0, 0, 2990, 2890, 2890, 1.04
   "ff, 125 C", 0, 1, 3590, 3490, 3490, 1.03
   "ff, 125 C", 1, 0, 3900, 3800, 3800, 1.03
   "ff, 125 C", 1, 1, 3800, 3690, 3690, 1.03
   "ff, 125 C", "worst", "", 3900, 3800, 3800, 1.03

.. csv-table:: Worst hold state of ours against each reference
   :header: "Corner", "Ours (pW)", "Over extracted", "Over netlist"

   "tt, 25 C", 6.35, 0.514, 0.508
   "ss, 100 C", 34.9, 0.990, 1.64
   "ff, 125 C", 392, 0.100, 0.103

.. leakage-hot leak_dice_lat_1 kit netlist end
