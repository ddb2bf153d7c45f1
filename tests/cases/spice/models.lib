* Level-1 devices for the pool's own tests
.lib tt
.include devices.spice
.endl tt
