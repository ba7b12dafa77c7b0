.subckt demo__mux2_1 A0 A1 S
+ VGND VNB VPB
* comment between continuation lines
+ VPWR X
X0 X S A0 VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends

.SUBCKT demo__inv_1 A VGND VNB VPB VPWR Y
.ENDS demo__inv_1

.SubCkt demo__inv_2 A Y VPWR VGND
.ends

.subckt demo__res_1 P N w=1 l=2
.ends

.subckt demo__clkinv_16 A Y
.ends
