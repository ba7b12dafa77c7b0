* cgso and cgdo omitted without dlc: notes nc-1 and nc-2, 0.6 xj cox (lint does not make dlc given)
.model cgso_xj_level49 nmos
+ level = 49 version = 3.3.0
+ tox = 9e-9 xj = 1.2e-7 lint = 1e-8
+ vth0 = 0.45 k1 = 0.6 k2 = 0
