# Points between the sigma grid values, each read through the sigma tables of its timing group and
# compared with the Monte Carlo of the same point, beside the points that sard pocv picks itself.

# an ideal ramp of 0.15 ns into 50 fF, where the fall transition read between grid values once
# came to 0.879 ps against 0.283 ps from the kit's own mismatch
[[point]]
cell = "clkinv_8"
input = "A"
output = "Y"
slew_ns = 0.15
load_pf = 0.05
