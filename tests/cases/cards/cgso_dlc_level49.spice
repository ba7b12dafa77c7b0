* cgso and cgdo omitted, dlc given: notes nc-1 and nc-2, dlc cox less cgsl and cgdl
.model cgso_dlc_level49 nmos
+ level = 49 version = 3.3.0
+ tox = 9e-9 dlc = 2e-8 cgsl = 5e-11 cgdl = 3e-11
+ vth0 = 0.45 k1 = 0.6 k2 = 0
