* vth0, k1 and k2 omitted: note ni-1 with k1 from gamma1 and gamma2 (ni-2, ni-4 to ni-6)
* k3, dvt0, dvt0w, eta0 and nlx are zero; k2 is computed and drops out at vbs = 0
.model vth0_gamma_level49 nmos
+ level = 49 version = 3.3.0
+ tox = 9e-9 nch = 2.4e17 nsub = 8e16 tnom = 27
+ k3 = 0 dvt0 = 0 dvt0w = 0 eta0 = 0 nlx = 0
