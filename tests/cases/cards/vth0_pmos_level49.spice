* vth0 and tnom omitted on a pmos card: note ni-1 negated, tnom at its default of 27 C
.model vth0_pmos_level49 pmos
+ level = 49 version = 3.3.0
+ tox = 9e-9 nch = 2.4e17 k1 = 0.6 k2 = 0
+ k3 = 0 dvt0 = 0 dvt0w = 0 eta0 = 0 nlx = 0
