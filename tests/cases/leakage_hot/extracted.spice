* extracted cell made up as a test input of tests/leakage_hot.test, not from Magic
.subckt lib__cell_1 A B VGND VNB VPB VPWR Y
X0 a_27_47 A VGND VNB sky130_fd_pr__nfet_01v8 ad=0.1092 pd=1.36 as=0.0567 ps=0.69 w=0.42 l=0.15
X1 Y B a_27_47 VNB sky130_fd_pr__nfet_01v8 AD=0.0567 PD=0.69 AS=0.1092 PS=1.36 w=0.42 l=0.15
Cw0 A VGND 1.886e-17
.ends
