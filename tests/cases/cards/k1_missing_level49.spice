* vth0 and k1 omitted while k2 is given: note ni-2 computes k1 only when k1 and k2 are both omitted
.model k1_missing_level49 nmos
+ level = 49 version = 3.3.0
+ tox = 9e-9 nch = 2.4e17 k2 = 0
