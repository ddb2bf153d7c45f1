* Isolated charge-change run: driver droop against gate level alone
.lib "PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" tt
.include "PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
.temp 25

* the plan's isolated run: the driving stage's supply lowered to 1.6 V
vnom nom 0 1.8
vlow low 0 1.6
vin in 0 pwl(0 1.8 0.5n 1.8 0.66667n 0)
xd1 in 0 0 nom nom mid1 sky130_fd_sc_hd__inv_1
xr1 mid1 0 0 nom nom out1 sky130_fd_sc_hd__inv_1
c1 out1 0 10f
xd2 in 0 0 low low mid2 sky130_fd_sc_hd__inv_1
xr2 mid2 0 0 nom nom out2 sky130_fd_sc_hd__inv_1
c2 out2 0 10f

* the receiving stage alone: one slope through 0.9 V, only the settled level changed
* (slope taken from the nominal driver's output, 0.9 V / s_ref, filled in by the control block)
xr3 g3 0 0 nom nom out3 sky130_fd_sc_hd__inv_1
c3 out3 0 10f
xr4 g4 0 0 nom nom out4 sky130_fd_sc_hd__inv_1
c4 out4 0 10f
vg3 g3 0 pwl(0 0 1n 0)
vg4 g4 0 pwl(0 0 1n 0)

.control
set num_threads=1
tran 0.2p 3n 0 0.2p
meas tran chain_nominal trig v(mid1) val=0.9 rise=1 targ v(out1) val=0.9 fall=1
meas tran chain_drooped trig v(mid2) val=0.9 rise=1 targ v(out2) val=0.9 fall=1
meas tran slope_nominal trig v(mid1) val=0.36 rise=1 targ v(mid1) val=1.44 rise=1
meas tran slope_drooped trig v(mid2) val=0.32 rise=1 targ v(mid2) val=1.28 rise=1
echo "chain_nominal = $&chain_nominal"
echo "chain_drooped = $&chain_drooped"
echo "driver_slew_nominal = $&slope_nominal"
echo "driver_slew_drooped = $&slope_drooped"

* ramps of the nominal driver's 20 to 80 % rate, rising to 1.8 V and to 1.6 V
let rate = 1.08 / slope_nominal
let t18 = 1n + 1.8 / rate
let t16 = 1n + 1.6 / rate
alter @vg3[pwl] = [ 0 0 1n 0 $&t18 1.8 ]
alter @vg4[pwl] = [ 0 0 1n 0 $&t16 1.6 ]
destroy all
tran 0.2p 3n 0 0.2p
meas tran gate_nominal trig v(g3) val=0.9 rise=1 targ v(out3) val=0.9 fall=1
meas tran gate_lowered trig v(g4) val=0.9 rise=1 targ v(out4) val=0.9 fall=1
echo "gate_nominal = $&gate_nominal"
echo "gate_lowered = $&gate_lowered"
.endc
.end
