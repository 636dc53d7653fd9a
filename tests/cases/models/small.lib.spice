* A small model library written for the model include tests: section tt holds two devices
.lib tt
.param corner_factor=1
.include "small_parameters.spice"
.include "small_devices.spice"
.endl tt

.lib ff
.param corner_factor=2
.endl ff
