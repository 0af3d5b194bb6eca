namespace eval slice {
    namespace export spec
}

set ::slice_spec [dict create]

# UNITS AND GRIDS
dict set ::slice_spec unit um
dict set ::slice_spec bit_pitch 6.90
dict set ::slice_spec vertical_grid 0.34

# SUPPLY RAILS
dict set ::slice_spec rails [dict create \
    layer met1 \
    width 0.48 \
    centre_from_edge 0.0 \
    bottom VGND \
    top VPWR]

# VERTICAL SIGNAL TRACKS
# Centres are x from the cell's left edge, unchanged by MX.
dict set ::slice_spec tracks [dict create \
    layer met2 \
    width 0.14 \
    grid 0.46 \
    offset 0.23 \
    count 15 \
    centres [dict create \
        D  0.69 \
        CK 1.61 \
        T0 2.99 \
        T1 3.91 \
        T2 4.83 \
        Q  6.21]]

# WELL EDGES
# At any edge other than VPWR the nwell is either flush or held back by the
# nwell.2a spacing, so a neighbour's well either merges with it or clears it.
# A cell with no well of its own at its VPWR edge keeps its p+ tap and n+
# diffusion clear of the flipped neighbour's well, which may reach
# vpwr_overhang past the edge (difftap.11 and difftap.9 added).
dict set ::slice_spec well_edges [dict create \
    layer nwell \
    other_edges [dict create flush_distance 0.0 minimum_distance 1.27] \
    vpwr_edge crosses \
    vpwr_overhang 0.19 \
    clear_of_vpwr_edge [dict create ptap 0.32 ndiff 0.53]]

# GUARD RINGS
dict set ::slice_spec guard_rings [dict create \
    storage [dict create \
        style closed_ring \
        nmos [dict create tap ptap net VGND] \
        pmos [dict create tap ntap net VPWR]] \
    logic [dict create \
        style rail_strips \
        nmos [dict create tap ptap net VGND] \
        pmos [dict create tap ntap net VPWR]]]

# BIT COLUMN, TOP TO BOTTOM
# Every dice_df_1 row stays R0 because the track shift runs one way only.
dict set ::slice_spec rows [list \
    {cell endcap_1  orientation R0 role input_end     copy {}} \
    {cell buf_2     orientation MX role clock_buffer  copy A} \
    {cell dice_df_1 orientation R0 role storage       copy A} \
    {cell buf_2     orientation MX role clock_buffer  copy B} \
    {cell dice_df_1 orientation R0 role storage       copy B} \
    {cell buf_2     orientation MX role clock_buffer  copy C} \
    {cell dice_df_1 orientation R0 role storage       copy C} \
    {cell maj3_1    orientation MX role vote          copy {}} \
    {cell endcap_1  orientation R0 role output_end    copy {}}]

# CLOCK
dict set ::slice_spec clock [dict create \
    pin CLK \
    layer met3 \
    strap_rows clock_buffer \
    join slice_edge]

# SLICE
dict set ::slice_spec slice_cell tmr_slice_4
dict set ::slice_spec bits 4

proc slice::spec {args} {
    dict get $::slice_spec {*}$args
}
