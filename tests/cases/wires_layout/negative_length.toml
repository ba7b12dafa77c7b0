[[wire]]
name = "met1_100"
layer = "met1"
length_um = 100.0
driver = "clkinv_8"
use = "fit"

[[wire]]
name = "met2_minus"
layer = "met2"
length_um = -50.0
driver = "clkinv_8"
use = "check"
