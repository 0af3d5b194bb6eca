* OFF DEVICES OF STATE D1_Q0
* D high with 0 stored (n0 = n2 = Q = DB1 = DB3 = DE = 0, n1 = n3 = D0 = D2 = 1).
* From the CDL, the devices off with the full supply across them:
*   XMP0 XMP2                                 pfet_01v8_hvt  w 0.42  l 0.35
*   XMPI1 XMPI3                               pfet_01v8_hvt  w 1.0   l 0.25
*   XMPIE                                     pfet_01v8      w 1.26  l 0.25
*   XMPO1 and XMPO3 in series                 pfet_01v8_hvt  w 0.42  l 0.35
*   XMA0 to XMA3 XMN1 XMN3 XMNI0 XMNI2        nfet_01v8      w 0.42  l 0.18
* Each stands alone with its gate and body at its source, the C-element stack
* with both gates off. Its diffusions are those the strip drawer gives it:
* 0.265 x 0.42 um at a strip end, half of 0.28 x 0.42 um in a shared middle,
* and for the wider driver PMOS 0.265 x 1.0 um and 0.14 x 1.0 um. The drain
* at the rail opposite the source takes the diffusion of the net that sits
* there. Their junctions carry much of the cell's leakage at ss 100 C, so the
* areas must follow a redrawn layout.
vlone lone 0 {vdd}
xoff_mp0 0 lone lone lone sky130_fd_pr__pfet_01v8_hvt ad=0.1113 pd=1.37 as=0.0588 ps=0.7 w=0.42 l=0.35
xoff_mp2 0 lone lone lone sky130_fd_pr__pfet_01v8_hvt ad=0.1113 pd=1.37 as=0.0588 ps=0.7 w=0.42 l=0.35
xoff_mpi1 0 lone lone lone sky130_fd_pr__pfet_01v8_hvt ad=0.265 pd=2.53 as=0.14 ps=1.28 w=1 l=0.25
xoff_mpi3 0 lone lone lone sky130_fd_pr__pfet_01v8_hvt ad=0.265 pd=2.53 as=0.14 ps=1.28 w=1 l=0.25
xoff_mpie 0 lone lone lone sky130_fd_pr__pfet_01v8 ad=0.3339 pd=3.05 as=0.3339 ps=3.05 w=1.26 l=0.25
xoff_mpo1 stack lone lone lone sky130_fd_pr__pfet_01v8_hvt ad=0.0588 pd=0.7 as=0.1113 ps=1.37 w=0.42 l=0.35
xoff_mpo3 0 lone stack lone sky130_fd_pr__pfet_01v8_hvt ad=0.1113 pd=1.37 as=0.0588 ps=0.7 w=0.42 l=0.35
xoff_ma0 lone 0 0 0 sky130_fd_pr__nfet_01v8 ad=0.1113 pd=1.37 as=0.0588 ps=0.7 w=0.42 l=0.18
xoff_ma2 lone 0 0 0 sky130_fd_pr__nfet_01v8 ad=0.1113 pd=1.37 as=0.0588 ps=0.7 w=0.42 l=0.18
xoff_ma1 lone 0 0 0 sky130_fd_pr__nfet_01v8 ad=0.0588 pd=0.7 as=0.1113 ps=1.37 w=0.42 l=0.18
xoff_ma3 lone 0 0 0 sky130_fd_pr__nfet_01v8 ad=0.0588 pd=0.7 as=0.1113 ps=1.37 w=0.42 l=0.18
xoff_mn1 lone 0 0 0 sky130_fd_pr__nfet_01v8 ad=0.0588 pd=0.7 as=0.1113 ps=1.37 w=0.42 l=0.18
xoff_mn3 lone 0 0 0 sky130_fd_pr__nfet_01v8 ad=0.0588 pd=0.7 as=0.1113 ps=1.37 w=0.42 l=0.18
xoff_mni0 lone 0 0 0 sky130_fd_pr__nfet_01v8 ad=0.1113 pd=1.37 as=0.0588 ps=0.7 w=0.42 l=0.18
xoff_mni2 lone 0 0 0 sky130_fd_pr__nfet_01v8 ad=0.1113 pd=1.37 as=0.0588 ps=0.7 w=0.42 l=0.18
