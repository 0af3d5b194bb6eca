* dice_lat_1 with one data net per access device, D0 and D2 buffered from D through DE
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
XMA0 n0 GATE D0 VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.18
XMA1 n1 GATE DB1 VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.18
XMA2 n2 GATE D2 VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.18
XMA3 n3 GATE DB3 VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.18

* DATA DRIVERS
XMPI1 DB1 D VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.25
XMNI1 DB1 D VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.18
XMPI3 DB3 D VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.25
XMNI3 DB3 D VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.18
XMPIE DE D VPWR VPWR sky130_fd_pr__pfet_01v8 w=1.26 l=0.25
XMNIE DE D VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.18
XMPI0 D0 DE VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.25
XMNI0 D0 DE VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.18
XMPI2 D2 DE VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.25
XMNI2 D2 DE VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.18

* OUTPUT, Q = !n1
XMPO Q n1 VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.18
XMNO Q n1 VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.18
.ENDS
