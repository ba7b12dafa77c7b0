* sard series resistance of the device wrappers: each device with the wrapper's own nrd and nrs, and with both at zero
.lib "{{model_library}}" tt
.temp 27

* LINEAR REGION
xn_wrapped dn1 gn 0 0 sky130_fd_pr__nfet_01v8 w={{wn}} l=0.15
xn_bare dn2 gn 0 0 sky130_fd_pr__nfet_01v8 w={{wn}} l=0.15 nrd=0 nrs=0
xp_wrapped dp1 gp vdd vdd sky130_fd_pr__pfet_01v8_hvt w={{wp}} l=0.15
xp_bare dp2 gp vdd vdd sky130_fd_pr__pfet_01v8_hvt w={{wp}} l=0.15 nrd=0 nrs=0
vdn1 dn1 0 0.02
vdn2 dn2 0 0.02
vdp1 dp1 0 1.78
vdp2 dp2 0 1.78
vgn gn 0 1.8
vgp gp 0 0
vdd vdd 0 1.8

.control
op
let n_added = 0.02/(-i(vdn1)) - 0.02/(-i(vdn2))
let p_added = 0.02/i(vdp1) - 0.02/i(vdp2)
print n_added p_added
.endc
.end
