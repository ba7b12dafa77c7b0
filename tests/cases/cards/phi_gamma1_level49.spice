* nch and vth0 omitted, gamma1 given: nch from gamma1 (note ni-3), then vth = vfb + phi_s
.model phi_gamma1_level49 nmos
+ level = 49 version = 3.3.0
+ tox = 9e-9 gamma1 = 0.8 k1 = 0 k2 = 0 vfb = -0.9 tnom = 25
+ k3 = 0 dvt0 = 0 dvt0w = 0 eta0 = 0 nlx = 0
