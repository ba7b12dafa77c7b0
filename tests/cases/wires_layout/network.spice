* Hand-written RC netlist of wire w in the form ext2spice writes
.subckt w w in out VPWR VGND VPB VNB
X0 w.t0 in VGND VNB sky130_fd_pr__nfet_01v8 ad=0.0588 pd=0.7 as=0.1113 ps=1.37 w=0.42 l=0.15
X1 out w.t1 VGND VNB sky130_fd_pr__nfet_01v8 ad=0.0588 pd=0.7 as=0.0588 ps=0.7 w=0.42 l=0.15
R0 w w.n1 9.3005
R1 w.n1 w.n2 30.6759
R2 w.n2 w.t0 15.2005
R3 w w.n3 89.1849
R4 w.n3 w.n4 10.3044
R5 w.n3 w.n5 9.4858
R6 w.n4 w.n6 17.0672
R7 w.n5 w.n6 3.5142
R8 w.n6 w.t1 152
R9 w.n1 w.n7 83.1447
R10 w.n4 w.n8 152
R11 w.n5 w.n9 13.5534
C0 w VNB 6.92041f
C1 w.n3 VNB 0.92827f
C2 w.n2 VNB 0.41622f
C3 in w 1.27006f
C4 w out 1.30387f
C5 w.n4 VNB 0.01198f
.ends
