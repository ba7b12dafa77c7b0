* made-up combined library for the reader tests
.lib tt
.param corner_factor = 1
.include parts/globals.spice
.include parts/devices.spice
.endl tt

.lib ss
.param corner_factor = 2
.include parts/globals.spice
.include parts/devices.spice
.endl ss

.lib broken
.include parts/missing.spice
.endl broken

.lib unbalanced
.include parts/unbalanced.spice
.endl unbalanced

.lib nolevel
.include parts/nolevel.spice
.endl nolevel
