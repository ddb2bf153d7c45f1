* nor2_8 near-zero delay against the step, at ngspice's default reltol and at 1e-4
* continuous part of the tt section of the combined library
.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.param corner_factor=1
.param process_mc_factor=1
.param mismatch_factor=1
.include "PDK_ROOT/sky130A/libs.tech/combined/continuous/parameters_fet_tt.spice"
.include "PDK_ROOT/sky130A/libs.tech/combined/continuous/parameters_res_nom.spice"
.include "PDK_ROOT/sky130A/libs.tech/combined/continuous/parameters_cap_nom.spice"
.include "PDK_ROOT/sky130A/libs.tech/combined/continuous/models_global.spice"
.include "PDK_ROOT/sky130A/libs.tech/combined/continuous/models_fet.spice"
.include "PDK_ROOT/sky130A/libs.tech/combined/continuous/models_bjt.spice"
.include "PDK_ROOT/sky130A/libs.tech/combined/continuous/models_diodes.spice"
.include "PDK_ROOT/sky130A/libs.tech/combined/continuous/models_resistors.spice"
.include "PDK_ROOT/sky130A/libs.tech/combined/continuous/models_capacitors.spice"
.include "PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
.temp 25

* A rises over 1.5 ns (2.5 ns rail to rail) with B low; the delay is near zero
vdd vdd 0 1.8
va a 0 pwl(0 0 20p 0 2520p 1.8)
vb b 0 0
xdut a b 0 0 vdd vdd y sky130_fd_sc_hd__nor2_8
cload y 0 3.15489f

.control
set num_threads=1
tran 0.1p 1.6n 0 0.1p
meas tran default_100 trig v(a) val=0.9 rise=1 targ v(y) val=0.9 fall=1
echo "default_100 = $&default_100"
tran 0.05p 1.6n 0 0.05p
meas tran default_050 trig v(a) val=0.9 rise=1 targ v(y) val=0.9 fall=1
echo "default_050 = $&default_050"
tran 0.025p 1.6n 0 0.025p
meas tran default_025 trig v(a) val=0.9 rise=1 targ v(y) val=0.9 fall=1
echo "default_025 = $&default_025"
option reltol=1e-4
tran 0.1p 1.6n 0 0.1p
meas tran tight_100 trig v(a) val=0.9 rise=1 targ v(y) val=0.9 fall=1
echo "tight_100 = $&tight_100"
tran 0.05p 1.6n 0 0.05p
meas tran tight_050 trig v(a) val=0.9 rise=1 targ v(y) val=0.9 fall=1
echo "tight_050 = $&tight_050"
.endc
.end
