* negative channel doping on a BSIM4 card, with vth0 given: phi_s is reported all the same
.model ndep_negative_level54 nmos
+ level = 54 version = 4.5
+ toxe = 4.148e-9 ndep = -1.7e17 vth0 = 0.5190093 k1 = 0.54086565 k2 = -0.026724591
