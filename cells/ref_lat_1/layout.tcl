set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root pcell pcell.tcl]
source [file join $root pcell route.tcl]
source [file join $root slice spec.tcl]
source [file join $root cells common strips.tcl]

set cell ref_lat_1

# CHANNEL LENGTHS
# Every device is sized as its counterpart in dice_lat_1.
set ln 0.18
set lp 0.35
set lp_out 0.18

# BUS COLUMNS
set column [dict create \
    D    [slice::spec tracks centres D] \
    n0   1.15 \
    GATE [slice::spec tracks centres CK] \
    DB   2.07 \
    VPWR 2.99 \
    n1   3.91 \
    VGND 5.75 \
    Q    [slice::spec tracks centres Q]]

# STRIPS
# The access devices share their strips with the pull-downs of the nodes
# they write, as in dice_lat_1.
set strips {
    {row N1 device nfet_01v8 nets {D GATE n0 n1 VGND}}
    {row N2 device nfet_01v8 nets {DB GATE n1 n0 VGND}}
    {row P1 device pfet_01v8_hvt nets {n0 n1 VPWR n0 n1}}
    {row P2 device pfet_01v8_hvt nets {DB D VPWR n1 Q} out 1}
    {row N3 device nfet_01v8 nets {DB D VGND n1 Q}}
}

strips::cell $root $cell [dict create \
    column $column \
    strips $strips \
    regions {B {N1 N2} P {P1 bar P2} A {N3}} \
    lengths [list $ln $lp $lp_out] \
    storage {n0 n1}]
