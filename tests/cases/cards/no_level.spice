* no level: ngspice would read this as a level 1 MOSFET, so the reader refuses it
.model no_level nmos
+ tox = 9e-9 nch = 2.4e17 k1 = 0.6 k2 = 0
