[[wire]]
name = "met1_[1]"
layer = "met1"
length_um = 100.0
driver = "clkinv_8"
use = "fit"
