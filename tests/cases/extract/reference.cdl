.SUBCKT demo__inv_2 A VGND VNB VPB VPWR Y
*.PININFO A:I VGND:I VNB:I VPB:I VPWR:I Y:O
MMIN0 Y A VGND VNB nfet_01v8 m=2 w=0.65 l=0.15
+ mult=1
MMIP0 Y A VPWR VPB pfet_01v8_hvt m=2 w=1.0 l=0.15 mult=1
.ENDS demo__inv_2

.SUBCKT demo__pair A VGND VNB VPB VPWR Y
XI0 A VGND VNB VPB VPWR mid / demo__inv_2
XI1 mid VGND VNB VPB VPWR Y demo__inv_2
.ENDS demo__pair

.SUBCKT demo__spare VGND VNB VPB VPWR
XI0 VGND VGND VNB VPB VPWR n1 / demo__inv_2
.ENDS demo__spare
