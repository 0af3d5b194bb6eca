* kit library netlist made up as a test input of tests/leakage_hot.test, not from the kit

.subckt lib__cell_10 A Y VGND VNB VPB VPWR
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
.ends

.subckt lib__cell_1 A B VGND VNB VPB VPWR Y
X0 a_27_47# A VGND VNB sky130_fd_pr__nfet_01v8 w=420000u
+ l=150000u
X1 Y B a_27_47# VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
X2 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=640000u l=150000u
.ends

.subckt lib__cell_2 A Y VGND VNB VPB VPWR
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
.ends
