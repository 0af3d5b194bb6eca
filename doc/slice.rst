Bit slice
=========

The register slice is tiled by abutment with no row template. Each bit is a
column, and every slice cell is one bit pitch wide with a height on the
vertical grid. A row holds one cell type repeated across the bits, so
tmr_slice_4 is four identical columns side by side. Supplies run along the top
and bottom edges on met1, and neighbouring rows share a rail by flipping (MX)
in turn. Vertical signals pass from row to row on met2 tracks that sit at
fixed x positions inside the pitch.

slice/spec.tcl holds these values as one Tcl dict, and it is the source every
generator reads.

Spec values
-----------

Lengths are in um. Track centres are measured from the cell's left edge and
do not change under MX.

.. list-table::
   :header-rows: 1

   * - Item
     - Key
     - Value
   * - bit pitch
     - ``bit_pitch``
     - 6.90 (15 met2 tracks of 0.46)
   * - vertical grid
     - ``vertical_grid``
     - 0.34
   * - rail layer and width
     - ``rails layer``, ``rails width``
     - met1, 0.48
   * - rail position
     - ``rails centre_from_edge``
     - centred on the top and bottom edges
   * - rail order (R0)
     - ``rails bottom``, ``rails top``
     - VGND at the bottom, VPWR at the top
   * - track layer and width
     - ``tracks layer``, ``tracks width``
     - met2, 0.14
   * - track grid
     - ``tracks grid``, ``tracks offset``, ``tracks count``
     - 0.46, offset 0.23, 15 per pitch
   * - track D
     - ``tracks centres D``
     - 0.69
   * - track CK
     - ``tracks centres CK``
     - 1.61
   * - track T0
     - ``tracks centres T0``
     - 2.99
   * - track T1
     - ``tracks centres T1``
     - 3.91
   * - track T2
     - ``tracks centres T2``
     - 4.83
   * - track Q
     - ``tracks centres Q``
     - 6.21
   * - nwell at an edge other than VPWR
     - ``well_edges other_edges``
     - ends at 0.0 or at least 1.27 from the edge
   * - nwell at a VPWR edge
     - ``well_edges vpwr_edge``, ``well_edges vpwr_overhang``
     - crosses the edge, by 0.19 at most
   * - clearance below a VPWR edge with no own well
     - ``well_edges clear_of_vpwr_edge``
     - p+ tap 0.32, n+ diffusion 0.53
   * - storage cell taps
     - ``guard_rings storage``
     - closed ptap ring on VGND around the NMOS, closed ntap ring on VPWR
       around the PMOS
   * - logic cell taps
     - ``guard_rings logic``
     - ptap strip under VGND, ntap strip under VPWR
   * - clock
     - ``clock``
     - CLK on a met3 strap over each buffer row, the straps joined at the
       slice edge
   * - bits of tmr_slice_4
     - ``bits``
     - 4

The well-edge rule lets flipped neighbours merge their wells under the shared
VPWR rail. A cell that has no well at its VPWR edge, such as dice_lat_1 with
its top ptap ring, keeps its taps and n+ diffusion far enough below the edge
that a neighbour's well reaching 0.19 past it still meets difftap.11 and
difftap.9. At the other edges a well is either flush, where it merges with a
flush neighbour, or held back by the nwell.2a spacing of 1.27.

Bit column
----------

The rows below are listed from the top of the column (key ``rows``).

.. list-table::
   :header-rows: 1

   * - Row
     - Cell
     - Orientation
     - Role
   * - 0
     - endcap_1
     - R0
     - D[i] pin at the top edge
   * - 1
     - buf_2
     - MX
     - drives CK of copy A
   * - 2
     - dice_df_1
     - R0
     - copy A
   * - 3
     - buf_2
     - MX
     - drives CK of copy B
   * - 4
     - dice_df_1
     - R0
     - copy B
   * - 5
     - buf_2
     - MX
     - drives CK of copy C
   * - 6
     - dice_df_1
     - R0
     - copy C
   * - 7
     - maj3_1
     - MX
     - votes
   * - 8
     - endcap_1
     - R0
     - Q[i] pin at the bottom edge

Because the rails alternate, a row is flipped whenever the row above is not.
We put a buffer row between the flip-flop rows so that every dice_df_1 stays
R0. Each dice_df_1 takes its own Q out on T0 at its bottom edge and moves the
tracks entering its top edge down by one (T0 to T1, T1 to T2). A flipped copy
would drive T0 into the same edge as its neighbour and short the two outputs
(Design review of the architecture, row R1). The buffer rows pass D, T0, T1
and T2 straight through, so maj3_1 receives q_c, q_b and q_a on T0, T1 and T2
and drives Q.

Each copy has its own buffer and CK net, so a strike on one CK net clocks one
copy only and the vote holds. CK enters dice_df_1 at its top edge and ends
inside the cell. grtie_1 rows can be added in pairs between storage rows to
separate the copies further, which keeps the orientation of every dice_df_1.
