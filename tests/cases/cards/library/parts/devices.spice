.subckt made_up_nfet d g s b mult=1
.param l = 1 w = 1 nf = 1
+ swx_nrds = {89.1*nf/w+443.5}
Mmade_up_nfet d g s b made_up_model l = {l} w = {w} nf = {nf}
+ delvto = {vth_shift*(0.008*8/l+0.992)}

.model made_up_model.1 nmos
+ level = 54 version = 4.5 lmin = 1.45E-7 lmax = 1.005E-6 wmin = 3.6E-7 wmax = 1.01E-6
+ toxe = {toxe_nominal} vth0 = {0.49 + vth_shift} rsh = {swx_nrds}
.model made_up_model.2 nmos (level = 54 version = 4.5 lmin = 1.005E-6 lmax = 2.0E-6
+ wmin = 3.6E-7 wmax = 1.01E-6 toxe = 4.1e-9 vth0 = 0.5)
.ends made_up_nfet

.model made_up_diode d (is = 1e-15)
