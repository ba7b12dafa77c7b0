* level 3 is neither BSIM3v3 nor BSIM4
.model level3 nmos
+ level = 3 tox = 9e-9 nsub = 1e16 vto = 0.7 uo = 600
