* Model library with an empty section, for benches of made-up cells that use no devices
.lib tt
.endl tt
