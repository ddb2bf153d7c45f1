* IMDEL path deck: {{title}}
{{models}}
.temp {{temp}}
.option {{options}}

* cells of the path
{{subckts}}

* supplies, wells tied to their rails
vpwr vpwr 0 {{vdd}}
vgnd vgnd 0 0

* first input: the library's driver waveform
vin n0 vgnd pwl(
{{stimulus}}
+ )

* stages, each driving the next stage's pin and its own load
{{stages}}

.control
set num_threads=1
tran {{max_step}}n {{stop}}n 0 {{max_step}}n
{{measures}}
.endc
.end
