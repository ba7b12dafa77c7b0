* level 54 with nothing but the threshold terms zeroed: every reported value at its BSIM4 default
* or computed from defaults (toxe 3e-9, epsrox 3.9, ndep 1.7e17, nsub 6e16, phin 0, tnom 27 C)
.model defaults_level54 nmos
+ level = 54 version = 4.5
+ k3 = 0 dvt0 = 0 dvt0w = 0 eta0 = 0 lpe0 = 0
