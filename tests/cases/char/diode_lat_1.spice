* ref_lat_1 as extracted with an antenna diode on D, whose model is outside the FET files
.subckt diode_lat_1 D GATE Q VPWR VGND
X0 n0 GATE D VGND sky130_fd_pr__nfet_01v8 ad=0.0588 pd=0.7 as=0.1113 ps=1.37 w=0.42 l=0.18
X1 VPWR D db VPWR sky130_fd_pr__pfet_01v8_hvt ad=0.0588 pd=0.7 as=0.1113 ps=1.37 w=0.42 l=0.35
X2 Q n1 VGND VGND sky130_fd_pr__nfet_01v8 ad=0.1113 pd=1.37 as=0.0588 ps=0.7 w=0.42 l=0.18
X3 n1 n0 VPWR VPWR sky130_fd_pr__pfet_01v8_hvt ad=0.1113 pd=1.37 as=0.0588 ps=0.7 w=0.42 l=0.35
X4 VGND n1 n0 VGND sky130_fd_pr__nfet_01v8 ad=0.1113 pd=1.37 as=0.0588 ps=0.7 w=0.42 l=0.18
X5 n1 GATE db VGND sky130_fd_pr__nfet_01v8 ad=0.0588 pd=0.7 as=0.1113 ps=1.37 w=0.42 l=0.18
X6 VGND D db VGND sky130_fd_pr__nfet_01v8 ad=0.0588 pd=0.7 as=0.1113 ps=1.37 w=0.42 l=0.18
X7 VPWR n1 n0 VPWR sky130_fd_pr__pfet_01v8_hvt ad=0.0588 pd=0.7 as=0.1113 ps=1.37 w=0.42 l=0.35
X8 Q n1 VPWR VPWR sky130_fd_pr__pfet_01v8_hvt ad=0.1113 pd=1.37 as=0.0588 ps=0.7 w=0.42 l=0.18
X9 VGND n0 n1 VGND sky130_fd_pr__nfet_01v8 ad=0.1113 pd=1.37 as=0.0588 ps=0.7 w=0.42 l=0.18
Cw0 D GATE 4.0882e-16
Cw1 D Q 8.78e-18
Cw2 D VGND 1.01895e-15
Cw3 D VPWR 7.5527e-16
Cw4 D db 4.5223e-16
Cw5 D n0 4.7845e-16
Cw6 D n1 6.217e-17
Cw7 GATE VGND 6.1285e-16
Cw8 GATE VPWR 1.3426e-16
Cw9 GATE db 8.2764e-16
Cw10 GATE n0 7.3084e-16
Cw11 GATE n1 1.5618e-16
Cw12 Q VGND 1.54942e-15
Cw13 Q VPWR 3.8493e-16
Cw14 Q db 7.46e-18
Cw15 Q n0 2.54e-18
Cw16 Q n1 1.9385e-16
Cw17 VGND VPWR 5.58729e-15
Cw18 VGND db 3.3365e-16
Cw19 VGND n0 5.3187e-16
Cw20 VGND n1 1.64778e-15
Cw21 VPWR db 4.7666e-16
Cw22 VPWR n0 4.7783e-16
Cw23 VPWR n1 1.02093e-15
Cw24 db n0 2.4087e-16
Cw25 db n1 3.0556e-16
Cw26 n0 n1 1.9021e-16
XD0 VGND D sky130_fd_pr__diode_pw2nd_05v5 area=0.4347 perim=2.64
.ends diode_lat_1
