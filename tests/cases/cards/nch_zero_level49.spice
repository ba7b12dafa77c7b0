* zero channel doping: phi_s has no logarithm to take
.model nch_zero_level49 nmos
+ level = 49 version = 3.3.0
+ tox = 9e-9 nch = 0 k1 = 0.6 k2 = 0
