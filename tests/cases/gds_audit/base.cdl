* Port order as in the layout
.SUBCKT Audit_Cell A
+ VGND
XMN0 net1 A VGND VGND sky130_fd_pr__nfet_01v8 w=0.5 l=0.2
.ENDS
