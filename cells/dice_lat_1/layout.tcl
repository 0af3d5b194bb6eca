set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root pcell pcell.tcl]
source [file join $root pcell route.tcl]
source [file join $root slice spec.tcl]
source [file join $root cells common strips.tcl]

set cell dice_lat_1

# CHANNEL LENGTHS
# The output PMOS is shorter than the other PMOS for drive.
set ln 0.18         ;# every nfet_01v8
set lp 0.35         ;# pfet_01v8_hvt in storage and the D complement
set lp_out 0.18     ;# output pfet_01v8_hvt

# BUS COLUMNS
# Pins sit on their slice tracks; the internal nets take free tracks in the
# order that lets every strip reach its three diffusion nets without a crossing.
set column [dict create \
    D    [slice::spec tracks centres D] \
    n0   1.15 \
    n2   1.15 \
    GATE [slice::spec tracks centres CK] \
    DB   2.07 \
    VPWR 2.99 \
    n1   3.91 \
    n3   4.83 \
    VGND 5.75 \
    Q    [slice::spec tracks centres Q]]

# STRIPS
# Each strip is two fingers, left net, top-contacted gate, middle net,
# bottom-contacted gate, right net. The middle net lands on its own bus.
# Halves: n0 and n1 pull-ups with the n3 and n0 pull-downs sit in the top
# half, the rest in the bottom half, so no struck pair that can upset the
# cell shares a half.
set strips {
    {row B1 device nfet_01v8 nets {D GATE n2 n3 VGND}}
    {row B2 device nfet_01v8 nets {DB GATE n1 n2 VGND}}
    {row B3 device nfet_01v8 nets {DB D VGND n1 Q}}
    {row P1 device pfet_01v8_hvt nets {n2 n1 VPWR n2 n3}}
    {row P2 device pfet_01v8_hvt nets {DB D VPWR n1 Q} out 1}
    {row P3 device pfet_01v8_hvt nets {n0 n3 VPWR n0 n1}}
    {row A1 device nfet_01v8 nets {D GATE n0 n1 VGND}}
    {row A2 device nfet_01v8 nets {DB GATE n3 n0 VGND}}
}

# n0 and n2 share a column, split between the P1 and P3 rows.
strips::cell $root $cell [dict create \
    column $column \
    strips $strips \
    regions {B {B1 B2 B3} P {P1 bar P2 bar P3} A {A1 A2}} \
    lengths [list $ln $lp $lp_out] \
    storage {n0 n1 n2 n3}]
