* cf omitted: note nc-3 with tox
.model cf_level49 nmos
+ level = 49 version = 3.3.0
+ tox = 7e-9 vth0 = 0.45 k1 = 0.6 k2 = 0
