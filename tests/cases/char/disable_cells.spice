* Made-up three-state drivers for the disable bench tests. Each sources 1 mA into Z while TE_B is
* low, and the current falls linearly while TE_B rises from 0.6 V to 1.2 V, to nothing, to 9 % or
* to 11 % of its enabled value.
.subckt made_up_ebuf_floor0 A TE_B VGND VNB VPB VPWR Z
bdrive VPWR Z i = 1m * min(1, max(0, (1.2 - v(TE_B)) / 0.6))
.ends
.subckt made_up_ebuf_floor9 A TE_B VGND VNB VPB VPWR Z
bdrive VPWR Z i = 1m * (0.09 + 0.91 * min(1, max(0, (1.2 - v(TE_B)) / 0.6)))
.ends
.subckt made_up_ebuf_floor11 A TE_B VGND VNB VPB VPWR Z
bdrive VPWR Z i = 1m * (0.11 + 0.89 * min(1, max(0, (1.2 - v(TE_B)) / 0.6)))
.ends
* A driver that sinks 1 mA with A low, turning off while TE_B rises from 0.6 V to 0.9 V, and
* sources 1 mA with A high, turning off while TE_B rises from 0.6 V to 1.2 V.
.subckt made_up_ebuf_both A TE_B VGND VNB VPB VPWR Z
bsource VPWR Z i = 1m * (v(A) > 0.9 ? 1 : 0) * min(1, max(0, (1.2 - v(TE_B)) / 0.6))
bsink Z VGND i = 1m * (v(A) > 0.9 ? 0 : 1) * min(1, max(0, (0.9 - v(TE_B)) / 0.3))
.ends
