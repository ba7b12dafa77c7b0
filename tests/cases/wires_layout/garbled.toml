[[wire]]
name = "met1_100"
layer = "met1"
length_um = 100.0
driver = "clkinv_8"
use = "fit"

[[wire]]
name = "met1_200"
layer = "met1
length_um = 200.0
