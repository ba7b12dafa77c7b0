* vth0 omitted with k1 = 0 and vfb given, so vth = vfb + phi_s (notes ni-1, ni-2)
* nch is written in m-3 and read as 4e17 cm-3
.model phi_level49 nmos
+ level = 49 version = 3.3.0
+ tox = 9e-9 nch = 4e23 k1 = 0 k2 = 0 vfb = -0.9 tnom = 25
+ k3 = 0 dvt0 = 0 dvt0w = 0 eta0 = 0 nlx = 0
