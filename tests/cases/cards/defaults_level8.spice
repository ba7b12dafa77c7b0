* level 8 with nothing but the threshold terms zeroed: every reported value at its A.1 to A.9
* default or computed from defaults (tox 1.5e-8, nch 1.7e17, nsub 6e16, tnom 27 C, xj 1.5e-7)
.model defaults_level8 nmos
+ level = 8
+ k3 = 0 dvt0 = 0 dvt0w = 0 eta0 = 0 nlx = 0
