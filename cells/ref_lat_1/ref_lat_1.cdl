* Reference latch, transparent while GATE is high, storage sized as in dice_lat_1
.SUBCKT ref_lat_1 D GATE Q VPWR VGND
*.PININFO D:I GATE:I Q:O VPWR:P VGND:G

* STORAGE PAIR, n0 at the D level
XMP0 n0 n1 VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.35
XMP1 n1 n0 VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.35
XMN0 n0 n1 VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.18
XMN1 n1 n0 VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.18

* WRITE ACCESS
XMA0 n0 GATE D VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.18
XMA1 n1 GATE DB VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.18

* DATA COMPLEMENT
XMPI DB D VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.35
XMNI DB D VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.18

* OUTPUT, Q = !n1
XMPO Q n1 VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.18
XMNO Q n1 VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.18
.ENDS
