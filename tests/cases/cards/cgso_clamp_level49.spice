* cgso and cgdo omitted with dlc cox below cgsl and cgdl: notes nc-1 and nc-2 clamp both at 0
.model cgso_clamp_level49 nmos
+ level = 49 version = 3.3.0
+ tox = 9e-9 dlc = 2e-8 cgsl = 9e-11 cgdl = 1e-10
+ vth0 = 0.45 k1 = 0.6 k2 = 0
