* globals, one of them used before it is defined
.option scale=1.0u
.param toxe_nominal = {4.1e-9 * tox_ratio}
+ tox_ratio = 1.0 ; oxide ratio
.param vth_shift = {0.01 * corner_factor} $ shift of every device
