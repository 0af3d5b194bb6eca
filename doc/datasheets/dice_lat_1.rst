.. Written by tclsh doc/datasheet.tcl dice_lat_1
   from the runs named in its last lines. Change the generator or its inputs, not this page.

dice_lat_1 datasheet
====================

dice_lat_1 is a DICE latch, transparent while GATE is high. Four nodes (n0 to
n3) hold the bit, and the other three restore a struck one.

:Area: 212 um2 as drawn, 14.2 times dlxtp_1 (15.0 um2 in the kit's Liberty)
:Pair separation: 10.7 um, the least distance between the drains of two nodes
   that can upset the cell together

+------+------------+------------------------------+--------------+--------------+-------------+
| Pin  | Direction  | Function                     | Capacitance  | Capacitance  | dlxtp_1 at  |
|      |            |                              | at tt (fF)   | at ss (fF)   | tt (fF)     |
+======+============+==============================+==============+==============+=============+
| D    | input      | data                         | 17.5         | 17.4         | 1.77        |
+------+------------+------------------------------+--------------+--------------+-------------+
| GATE | input      | gate, transparent while high | 9.03         | 8.97         | 1.75        |
+------+------------+------------------------------+--------------+--------------+-------------+
| Q    | output     | stored bit                   | n/a          | n/a          | n/a         |
+------+------------+------------------------------+--------------+--------------+-------------+

Timing
------

From our Liberty at tt (25 C, 1.8 V) and ss (100 C, 1.6 V) and the kit's at
tt, at a slew of 0.15 ns on every pin and a load of 4 fF. The figures of
dlxtp_1 are interpolated linearly in each index, and those of dice_lat_1 are
table entries. A constraint gives the worse of the two data edges.

+-------------------------------+-----------------+-----------------+--------------+
| Figure                        | dice_lat_1, tt  | dice_lat_1, ss  | dlxtp_1, tt  |
+===============================+=================+=================+==============+
| D to Q, rise (ns)             | 0.997           | 1.50            | 0.357        |
+-------------------------------+-----------------+-----------------+--------------+
| D to Q, fall (ns)             | 0.728           | 1.16            | 0.273        |
+-------------------------------+-----------------+-----------------+--------------+
| GATE to Q, rise (ns)          | 0.936           | 1.40            | 0.345        |
+-------------------------------+-----------------+-----------------+--------------+
| GATE to Q, fall (ns)          | 0.498           | 0.841           | 0.306        |
+-------------------------------+-----------------+-----------------+--------------+
| Setup, D to GATE falling (ns) | 0.607           | 0.960           | 0.194        |
+-------------------------------+-----------------+-----------------+--------------+
| Hold, D to GATE falling (ns)  | -0.306          | -0.458          | -0.0222      |
+-------------------------------+-----------------+-----------------+--------------+
| GATE high, minimum width (ns) | 0.412           | 0.686           | 0.365        |
+-------------------------------+-----------------+-----------------+--------------+

Hold leakage (pW)
-----------------

Drawn from the supplies while the cell holds (GATE low) at 1.8 V, with tt at
25 C, ss at 100 C and ff at 125 C, in the deck leak_dice_lat_1 beside dlxtp_1
extracted from the kit's layout and from its SPICE netlist. The kit's Liberty
has no corner of the same process, temperature and supply for ss at 100 C and
ff at 125 C. Bold marks the worst state of each column.

+----+----+-------------------------------+--------------------------------+--------------------------------+------------------+
| D  | Q  | dice_lat_1                    | dlxtp_1 extracted              | dlxtp_1 netlist                | dlxtp_1 Liberty  |
|    |    +----------+----------+---------+----------+----------+----------+----------+----------+----------+------------------+
|    |    | tt       | ss       | ff      | tt       | ss       | ff       | tt       | ss       | ff       | tt               |
+====+====+==========+==========+=========+==========+==========+==========+==========+==========+==========+==================+
| 0  | 0  | 6.28     | 31.6     | 273     | 9.83     | 31.4     | 2990     | 9.98     | 18.0     | 2890     | 7.16             |
+----+----+----------+----------+---------+----------+----------+----------+----------+----------+----------+------------------+
| 0  | 1  | 4.26     | 29.4     | 352     | 5.76     | 28.0     | 3590     | 5.92     | 14.1     | 3490     | 7.57             |
+----+----+----------+----------+---------+----------+----------+----------+----------+----------+----------+------------------+
| 1  | 0  | **6.35** | **34.9** | **392** | **12.4** | **35.3** | **3900** | **12.5** | **21.3** | **3800** | **8.62**         |
+----+----+----------+----------+---------+----------+----------+----------+----------+----------+----------+------------------+
| 1  | 1  | 4.29     | 31.9     | 319     | 8.22     | 31.7     | 3800     | 8.40     | 16.8     | 3690     | 8.41             |
+----+----+----------+----------+---------+----------+----------+----------+----------+----------+----------+------------------+
| Ratio   | 0.514    | 0.990    | 0.100   | worst state over dlxtp_1's, extracted                                              |
+---------+----------+----------+---------+------------------------------------------------------------------------------------+

Critical charge (fC)
--------------------

One storage node is struck while the cell holds, at tt and ss, and the least
charge that flips the bit is found by bisection from 0 to 500 fC in 12 steps,
in dice_lat_1 only for a case that flips at 500 fC and after strikes at 1, 2,
5, 10, 20, 50, 100, 200 and 500 fC.

GATE is ideal in every strike deck. Behind the kit's buf_1 on GATE and D, n1
upsets the cell at 463 fC at tt and 443 fC at ss (doc/strike.rst).

+-------+---------+----------------------+----------------------+----------------+----------------+
| Node  | Stored  | dice_lat_1, tt       | dice_lat_1, ss       | ref_lat_1, tt  | ref_lat_1, ss  |
+=======+=========+======================+======================+================+================+
| n0    | 0       | no flip up to 500 fC | no flip up to 500 fC | 22.3           | 16.5           |
+-------+---------+----------------------+----------------------+----------------+----------------+
| n0    | 1       | no flip up to 500 fC | no flip up to 500 fC | 12.9           | 11.1           |
+-------+---------+----------------------+----------------------+----------------+----------------+
| n1    | 0       | no flip up to 500 fC | no flip up to 500 fC | 16.0           | 13.5           |
+-------+---------+----------------------+----------------------+----------------+----------------+
| n1    | 1       | no flip up to 500 fC | no flip up to 500 fC | 25.4           | 19.2           |
+-------+---------+----------------------+----------------------+----------------+----------------+
| n2    | 0       | no flip up to 500 fC | no flip up to 500 fC | n/a            | n/a            |
+-------+---------+----------------------+----------------------+----------------+----------------+
| n2    | 1       | no flip up to 500 fC | no flip up to 500 fC | n/a            | n/a            |
+-------+---------+----------------------+----------------------+----------------+----------------+
| n3    | 0       | no flip up to 500 fC | no flip up to 500 fC | n/a            | n/a            |
+-------+---------+----------------------+----------------------+----------------+----------------+
| n3    | 1       | no flip up to 500 fC | no flip up to 500 fC | n/a            | n/a            |
+-------+---------+----------------------+----------------------+----------------+----------------+
| least | either  | no flip up to 500 fC | no flip up to 500 fC | 12.9           | 11.1           |
+-------+---------+----------------------+----------------------+----------------+----------------+

At the test charge, 10 times the least of ref_lat_1, signoff requires no flip
from one node and a flip of every pair of nodes that can upset the cell. The Q
glitch is the time that Q (from a C-element of n1 and n3) spends past mid-rail
on the wrong side after a single-node strike, the worse of both stored values
(no limit). The deck strike_window_dice_lat_1 strikes n0, n1, n2, n3, db1,
db3, d0, d2 and de every 100 ps from 575 ps before to 75 ps after the 50 %
point of GATE's fall, then every 25 ps within 75 ps of an upset, and the
window spans the strike times after which the cell did not hold. A window
under 100 ps can go unseen. The other figures hold outside this window, with a
clean GATE.

+---------+--------------+--------------+--------+--------+----------------------+-------------+---------+-------------+----------+
| Corner  | Test charge  | Single-node  | Pair   | Grid   | Q glitch at          | Q glitch,   | Window  | Latest      | Upset    |
|         | (fC)         | flips        | flips  | flips  | n0, n1, n2, n3 (ps)  | worst (ps)  | (ps)    | upset (ps)  | strikes  |
+=========+==============+==============+========+========+======================+=============+=========+=============+==========+
| tt      | 129          | 0            | 8      | 0      | 0, 0, 0, 0           | 0           | 0       | no upset    | 0        |
+---------+--------------+--------------+--------+--------+----------------------+-------------+---------+-------------+----------+
| ss      | 111          | 0            | 8      | 0      | 0, 0, 0, 0           | 0           | 0       | no upset    | 0        |
+---------+--------------+--------------+--------+--------+----------------------+-------------+---------+-------------+----------+

The deck strike_nets_dice_lat_1 strikes n0, n1, n2, n3, db1, db3, d0, d2, de,
qn and d while the cell holds, with falls of 50 and 200 ps, up to 2000 fC with
6 halvings. The fixed strikes are those that upset the first dice_lat_1.
Undecided runs count as upsets (28 at tt and 25 at ss).

+---------+--------------------+------+---------+----+---------+------------+----------------+---------------------------+
| Corner  | Least charge (fC)  | Net  | Stored  | D  | Pushed  | Fall (ps)  | Cases flipped  | Fixed strikes that upset  |
+=========+====================+======+=========+====+=========+============+================+===========================+
| tt      | 570                | n1   | 1       | 0  | up      | 50         | 9 of 128       | 0 of 24                   |
+---------+--------------------+------+---------+----+---------+------------+----------------+---------------------------+
| ss      | 570                | n3   | 1       | 0  | up      | 50         | 13 of 128      | 0 of 24                   |
+---------+--------------------+------+---------+----+---------+------------+----------------+---------------------------+

Runs: ``signoff run signoff/purlin.toml`` (signoff 1.6c, OPEN), ``make
leakage-hot`` (ff and the kit's netlist), ``$PYTHON_EXE
tools/pair_separation.py build/gds/dice_lat_1.gds dice_lat_1`` and the Liberty
files purlin_guard__tt_025C_1v80.lib, purlin_guard__ss_100C_1v60.lib and the
kit's sky130_fd_sc_hd__tt_025C_1v80.lib, at the commit "held.ctl sizes its
source tallies from probes instead of a second max-entry loop; clamp.ctl names
the variable it leaves for held.ctl".
