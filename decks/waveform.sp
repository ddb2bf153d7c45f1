* IMDEL driver-waveform deck: {{cell}} driving {{receiver}} through {{pre}} at {{vdd}} V
{{models}}
.temp {{temp}}
.option {{options}}

* pre-driver, driver and receiver
{{subckts}}

* supplies, wells tied to their rails
vpwr vpwr 0 {{vdd}}
vgnd vgnd 0 0

* ramp into the pre-driver, altered an edge at a time
vin in vgnd pwl(0 0 1n 0)
{{pre_line}}
{{driver_line}}
{{receiver_line}}
cload y vgnd 1f
crcv z vgnd {{receiver_load}}

.control
set num_threads=1
{{edges}}
.endc
.end
