* u0 written in cm2/V/s, read as 0.045 m2/V/s
.model u0_cm2_level49 nmos
+ level = 49 version = 3.3.0
+ tox = 9e-9 u0 = 450 vth0 = 0.45 k1 = 0.6 k2 = 0
