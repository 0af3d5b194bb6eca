* OFF DEVICES OF STATE D1_Q0
* D high with 0 stored (n0 = n2 = Q = DB = 0, n1 = n3 = 1), the worst state in
* the Liberty (D&!GATE&!Q). From the CDL, the devices off with the full supply
* across them:
*   XMP0 XMP2 XMPI                   pfet_01v8_hvt  w 0.42  l 0.35
*   XMPO                             pfet_01v8_hvt  w 0.42  l 0.18
*   XMA0 XMA1 XMA2 XMA3 XMN1 XMN3    nfet_01v8      w 0.42  l 0.18
* Each stands alone with its gate and body at its source. Its diffusions are
* those the strip drawer gives it: 0.265 x 0.42 um at a strip end, half of
* 0.28 x 0.42 um in the shared middle. Their junctions carry about half the
* cell's leakage at ss 100 C, so the areas must follow a redrawn layout.
vlone lone 0 {vdd}
xoff_mp0 0 lone lone lone sky130_fd_pr__pfet_01v8_hvt ad=0.1113 pd=1.37 as=0.0588 ps=0.7 w=0.42 l=0.35
xoff_mp2 0 lone lone lone sky130_fd_pr__pfet_01v8_hvt ad=0.1113 pd=1.37 as=0.0588 ps=0.7 w=0.42 l=0.35
xoff_mpi 0 lone lone lone sky130_fd_pr__pfet_01v8_hvt ad=0.1113 pd=1.37 as=0.0588 ps=0.7 w=0.42 l=0.35
xoff_mpo 0 lone lone lone sky130_fd_pr__pfet_01v8_hvt ad=0.1113 pd=1.37 as=0.0588 ps=0.7 w=0.42 l=0.18
xoff_ma0 lone 0 0 0 sky130_fd_pr__nfet_01v8 ad=0.1113 pd=1.37 as=0.0588 ps=0.7 w=0.42 l=0.18
xoff_ma2 lone 0 0 0 sky130_fd_pr__nfet_01v8 ad=0.1113 pd=1.37 as=0.0588 ps=0.7 w=0.42 l=0.18
xoff_ma1 lone 0 0 0 sky130_fd_pr__nfet_01v8 ad=0.0588 pd=0.7 as=0.1113 ps=1.37 w=0.42 l=0.18
xoff_ma3 lone 0 0 0 sky130_fd_pr__nfet_01v8 ad=0.0588 pd=0.7 as=0.1113 ps=1.37 w=0.42 l=0.18
xoff_mn1 lone 0 0 0 sky130_fd_pr__nfet_01v8 ad=0.0588 pd=0.7 as=0.1113 ps=1.37 w=0.42 l=0.18
xoff_mn3 lone 0 0 0 sky130_fd_pr__nfet_01v8 ad=0.0588 pd=0.7 as=0.1113 ps=1.37 w=0.42 l=0.18
