set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root pcell pcell.tcl]
source [file join $root pcell route.tcl]
source [file join $root slice spec.tcl]
source [file join $root cells common strips.tcl]

set cell dice_lat_1

# SIZES
set ln 0.18         ;# every nfet_01v8
set lp 0.35         ;# storage pfet_01v8_hvt
set lp_out 0.35     ;# C-element pfet_01v8_hvt
set l_driver 0.25   ;# data driver PMOS
set w_driver 1.0    ;# pfet_01v8_hvt data drivers
set w_de 1.26       ;# DE pfet_01v8

# BUS COLUMNS
# The data nets of n1 and n3 sit left of their storage nets and VGND, those
# of n0 and n2 right of them, so each access device and pull-down share a
# diffusion on VGND. Nets of opposite halves share a column, split by the
# driver rows in P: DB1 and DB3, n2 and n0, D2 and D0.
set column [dict create \
    D    [slice::spec tracks centres D] \
    DB1  1.15 \
    DB3  1.15 \
    GATE [slice::spec tracks centres CK] \
    n1   2.07 \
    n3   2.53 \
    VGND 2.99 \
    VPWR 3.45 \
    n2   3.91 \
    n0   3.91 \
    D2   4.37 \
    D0   4.37 \
    DE   4.83 \
    Q    [slice::spec tracks centres Q]]

# STRIPS
# Halves: the n1 and n2 pull-downs and access devices with the n2 and n3
# pull-ups at the bottom, the n0 and n3 pull-downs and access devices with
# the n0 and n1 pull-ups at the top. A strike that pulls a data net below
# ground opens its access device as if its storage node were struck, so the
# DB1 and D2 NMOS stay in B and the DB3 and D0 NMOS in A. The driver PMOS
# of the bottom data nets sit in the lowest driver row and those of the top
# data nets in the highest. The series nodes QN and QP stay on li.
set strips [subst {
    {row B1 device nfet_01v8 l $ln nets {DB1 GATE n1 n2 VGND}}
    {row B2 device nfet_01v8 l $ln nets {VGND n3 n2 GATE D2}}
    {row B3 device nfet_01v8 l $ln nets {DB1 D VGND DE D2}}
    {row B4 device nfet_01v8 l $ln nets {VGND D DE}}
    {row P1 device pfet_01v8_hvt l $lp nets {n3 n2 VPWR n1 n2}}
    {row P2 device pfet_01v8_hvt w $w_driver l $l_driver nets {DB1 D VPWR DE D2}}
    {row P3 device pfet_01v8 w $w_de l $l_driver nets {VPWR D DE}}
    {row P4 device pfet_01v8_hvt l $lp_out nets {VPWR n1 QP n3 Q} at left}
    {row P5 device pfet_01v8_hvt w $w_driver l $l_driver nets {DB3 D VPWR DE D0}}
    {row P6 device pfet_01v8_hvt l $lp nets {n1 n0 VPWR n3 n0}}
    {row A1 device nfet_01v8 l $ln nets {VGND n1 n0 GATE D0}}
    {row A2 device nfet_01v8 l $ln nets {DB3 GATE n3 n0 VGND}}
    {row A3 device nfet_01v8 l $ln nets {DB3 D VGND DE D0}}
    {row A4 device nfet_01v8 l $ln nets {VGND n3 QN n1 Q} at left}
}]

# Tap bars flank the storage pull-up rows only.
strips::cell $root $cell [dict create \
    column $column \
    strips $strips \
    regions {B {B1 B2 B3 B4} P {P1 bar P2 P3 P4 P5 bar P6} A {A1 A2 A3 A4}} \
    storage {n0 n1 n2 n3}]
