.subckt demo__inv_1 A Y VGND VPWR VNB
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=0.65 l=0.15
R0 Y.t1 Y 25.5
C0 A Y 0.5f
C1 Y.t1 VGND.n2 2f
C2 Y.n3 0 1.25f
c3 A VPWR 2e-18
C4 A VNB 0.0007p
C5 VGND VPWR 1p
C6 Y.n1 Y.n2 0.03f
C7 n1 0 250e-3f
.ends
