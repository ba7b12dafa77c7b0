* vth0 omitted: note ni-1 with vfb = -1, phi_s from nch at tnom = 25 C (ni-2)
* k2, k3, dvt0, dvt0w, eta0 and nlx are zero, so the operating-point vth is vth0
.model vth0_level49 nmos
+ level = 49 version = 3.3.0
+ tox = 9e-9 nch = 2.4e17 k1 = 0.6 k2 = 0 tnom = 25
+ k3 = 0 dvt0 = 0 dvt0w = 0 eta0 = 0 nlx = 0
+ u0 = 0.045 lint = 1e-8 wint = 5e-9
