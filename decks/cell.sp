* IMDEL cell deck: {{cell}} at {{corner}}, {{pass}} pass
{{models}}
.temp {{temp}}
.option {{options}}

* cell under test
{{subckt}}

* supplies, wells tied to their rails
vpwr vpwr 0 {{vdd}}
vgnd vgnd 0 0

* input drivers, altered an edge at a time
{{drivers}}

xdut {{ports}} {{cell}}
cload {{output}} vgnd 1f
{{hold}}

.control
set num_threads=1
{{edges}}
.endc
.end
