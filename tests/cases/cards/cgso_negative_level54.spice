* cgso and cgdo omitted with dlc coxe below cgsl and cgdl: BSIM4 in ngspice does not clamp,
* so both are negative
* values from the kit's nfet_01v8 card (nshort_model.1), with expressions at their typical value
.model cgso_negative_level54 nmos
+ level = 54 version = 4.5 binunit = 2 mobmod = 0 capmod = 2
+ epsrox = 3.9 toxe = 4.148e-9 toxm = 4.148e-9 dtox = 0 xj = 1.5e-7
+ ndep = 1.7e17 ngate = 1e23 nsd = 1e20 phin = 0
+ wint = 2.1859e-8 lint = 1.1932e-8
+ vth0 = 0.5190093 k1 = 0.54086565 k2 = -0.026724591 k3 = 2 k3b = 0.54
+ w0 = 0 lpe0 = 1.0325e-7 lpeb = -7.082e-8 dvt0 = 0 dvt1 = 0.53 dvt2 = -0.032
+ dvt0w = -3.58 dvt1w = 1.6706e6 dvt2w = 0.068
+ u0 = 0.0318614 ua = -7.5866357e-10 ub = 1.674192e-18 uc = 4.9242e-11 vsat = 8e4
+ a0 = 1.334619 ags = 0.4051693 keta = -8.7946e-3 a1 = 0 a2 = 0.42385546
+ rdsw = 65.968 prwg = 0.021507 wr = 1 voff = -0.1052686 voffl = 5.8197729e-9
+ nfactor = 2.63331 eta0 = 0.08 etab = -0.07 dsub = 0.56 cdscd = 5.4e-3 pclm = 0.026316
+ cgbo = 1e-13 cf = 1.4067e-12
+ dlc = 9.87908e-9 cgsl = 1e-10 cgdl = 9e-11
+ cjs = 1.35e-3 mjs = 0.44 cjsws = 3.67354204e-11 mjsws = 9e-4 pbs = 0.729
+ tnom = 30 ute = -1.8134 kt1 = -0.31303 kt2 = -0.045313337 at = 1.4e5
