* copy of cells/dice_lat_1/variants/shared_db.cdl
* dice_lat_1 as first drawn: one DB inverter feeds the n1 and n3 access devices, D the n0 and n2 ones
.SUBCKT dice_lat_1 D GATE Q VPWR VGND
*.PININFO D:I GATE:I Q:O VPWR:P VGND:G

* STORAGE PULL-UPS
XMP0 n0 n3 VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.35
XMP1 n1 n0 VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.35
XMP2 n2 n1 VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.35
XMP3 n3 n2 VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.35

* STORAGE PULL-DOWNS
XMN0 n0 n1 VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.18
XMN1 n1 n2 VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.18
XMN2 n2 n3 VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.18
XMN3 n3 n0 VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.18

* WRITE ACCESS
XMA0 n0 GATE D VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.18
XMA1 n1 GATE DB VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.18
XMA2 n2 GATE D VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.18
XMA3 n3 GATE DB VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.18

* DATA DRIVERS
XMPI DB D VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.35
XMNI DB D VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.18

* OUTPUT, Q = !n1
XMPO Q n1 VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.18
XMNO Q n1 VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.18
.ENDS
