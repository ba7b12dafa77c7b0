[[wire]]
name = "met1_short"
layer = "met1"
length_um = 0.005
driver = "clkinv_8"
use = "fit"
