* Level-1 devices for the pool's own tests
.lib tt
.param vto_n=0.45
.include continuous/devices.spice
.include legacy/devices.spice
.endl tt
