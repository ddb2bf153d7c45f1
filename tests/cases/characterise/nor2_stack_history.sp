* nor2 stack-node history, rising delay from DC against after a first edge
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

* The input ramps from start to 1.8 V at 20 ps and falls wait after the end
* of that ramp. A DC run sets start to 1.8 V, so its transient begins from
* the settled state with the input high. Ramps last slew / 0.6.
.param slew=10p load=0.5f start=1.8 wait=20p
.param ramp={slew/0.6}
.param fall={20p + ramp + wait}
vdd vdd 0 1.8
vin in 0 pwl(0 {start} 20p {start} {20p+ramp} 1.8 {fall} 1.8 {fall+ramp} 0)

* A to Y with B low, B to Y with A low
xa1 in 0 0 0 vdd vdd ya1 sky130_fd_sc_hd__nor2_1
ca1 ya1 0 {load}
xb1 0 in 0 0 vdd vdd yb1 sky130_fd_sc_hd__nor2_1
cb1 yb1 0 {load}
xa8 in 0 0 0 vdd vdd ya8 sky130_fd_sc_hd__nor2_8
ca8 ya8 0 {load}
xb8 0 in 0 0 vdd vdd yb8 sky130_fd_sc_hd__nor2_8
cb8 yb8 0 {load}

.control
set num_threads=1

* run 10 ps and 0.5 fF from DC
tran 0.05p 170p 0 0.05p
meas tran a1 trig v(in) val=0.9 fall=1 targ v(ya1) val=0.9 rise=1
meas tran b1 trig v(in) val=0.9 fall=1 targ v(yb1) val=0.9 rise=1
meas tran a8 trig v(in) val=0.9 fall=1 targ v(ya8) val=0.9 rise=1
meas tran b8 trig v(in) val=0.9 fall=1 targ v(yb8) val=0.9 rise=1
* record the node between the series PMOS devices as A begins to fall
meas tran stack_a1 find v(xa1.a_109_297#) when v(in)=1.799 fall=1
meas tran stack_a8 find v(xa8.a_27_297#) when v(in)=1.799 fall=1
echo "nor2_1_a_10ps_dc = $&a1"
echo "nor2_1_b_10ps_dc = $&b1"
echo "nor2_8_a_10ps_dc = $&a8"
echo "nor2_8_b_10ps_dc = $&b8"
echo "nor2_1_a_10ps_dc_stack = $&stack_a1"
echo "nor2_8_a_10ps_dc_stack = $&stack_a8"

* run 10 ps and 0.5 fF after a first edge and 250 ps
alterparam start=0
alterparam wait=250p
reset
tran 0.05p 400p 0 0.05p
meas tran a1 trig v(in) val=0.9 fall=1 targ v(ya1) val=0.9 rise=1
meas tran b1 trig v(in) val=0.9 fall=1 targ v(yb1) val=0.9 rise=1
meas tran a8 trig v(in) val=0.9 fall=1 targ v(ya8) val=0.9 rise=1
meas tran b8 trig v(in) val=0.9 fall=1 targ v(yb8) val=0.9 rise=1
* record the output just as the second edge begins
meas tran low_a1 find v(ya1) when v(in)=1.799 fall=1
meas tran low_b1 find v(yb1) when v(in)=1.799 fall=1
meas tran low_a8 find v(ya8) when v(in)=1.799 fall=1
meas tran low_b8 find v(yb8) when v(in)=1.799 fall=1
* record the node between the series PMOS devices as A begins to fall
meas tran stack_a1 find v(xa1.a_109_297#) when v(in)=1.799 fall=1
meas tran stack_a8 find v(xa8.a_27_297#) when v(in)=1.799 fall=1
echo "nor2_1_a_10ps_edge = $&a1"
echo "nor2_1_b_10ps_edge = $&b1"
echo "nor2_8_a_10ps_edge = $&a8"
echo "nor2_8_b_10ps_edge = $&b8"
echo "nor2_1_a_10ps_low = $&low_a1"
echo "nor2_1_b_10ps_low = $&low_b1"
echo "nor2_8_a_10ps_low = $&low_a8"
echo "nor2_8_b_10ps_low = $&low_b8"
echo "nor2_1_a_10ps_edge_stack = $&stack_a1"
echo "nor2_8_a_10ps_edge_stack = $&stack_a8"

* run 50 ps and 1 fF from DC
alterparam slew=50p
alterparam load=1f
alterparam start=1.8
alterparam wait=20p
reset
tran 0.05p 300p 0 0.05p
meas tran a1 trig v(in) val=0.9 fall=1 targ v(ya1) val=0.9 rise=1
meas tran b1 trig v(in) val=0.9 fall=1 targ v(yb1) val=0.9 rise=1
meas tran a8 trig v(in) val=0.9 fall=1 targ v(ya8) val=0.9 rise=1
meas tran b8 trig v(in) val=0.9 fall=1 targ v(yb8) val=0.9 rise=1
* record the node between the series PMOS devices as A begins to fall
meas tran stack_a1 find v(xa1.a_109_297#) when v(in)=1.799 fall=1
meas tran stack_a8 find v(xa8.a_27_297#) when v(in)=1.799 fall=1
echo "nor2_1_a_50ps_dc = $&a1"
echo "nor2_1_b_50ps_dc = $&b1"
echo "nor2_8_a_50ps_dc = $&a8"
echo "nor2_8_b_50ps_dc = $&b8"
echo "nor2_1_a_50ps_dc_stack = $&stack_a1"
echo "nor2_8_a_50ps_dc_stack = $&stack_a8"

* run 50 ps and 1 fF after a first edge and 250 ps
alterparam start=0
alterparam wait=250p
reset
tran 0.05p 550p 0 0.05p
meas tran a1 trig v(in) val=0.9 fall=1 targ v(ya1) val=0.9 rise=1
meas tran b1 trig v(in) val=0.9 fall=1 targ v(yb1) val=0.9 rise=1
meas tran a8 trig v(in) val=0.9 fall=1 targ v(ya8) val=0.9 rise=1
meas tran b8 trig v(in) val=0.9 fall=1 targ v(yb8) val=0.9 rise=1
* record the output just as the second edge begins
meas tran low_a1 find v(ya1) when v(in)=1.799 fall=1
meas tran low_b1 find v(yb1) when v(in)=1.799 fall=1
meas tran low_a8 find v(ya8) when v(in)=1.799 fall=1
meas tran low_b8 find v(yb8) when v(in)=1.799 fall=1
* record the node between the series PMOS devices as A begins to fall
meas tran stack_a1 find v(xa1.a_109_297#) when v(in)=1.799 fall=1
meas tran stack_a8 find v(xa8.a_27_297#) when v(in)=1.799 fall=1
echo "nor2_1_a_50ps_edge = $&a1"
echo "nor2_1_b_50ps_edge = $&b1"
echo "nor2_8_a_50ps_edge = $&a8"
echo "nor2_8_b_50ps_edge = $&b8"
echo "nor2_1_a_50ps_low = $&low_a1"
echo "nor2_1_b_50ps_low = $&low_b1"
echo "nor2_8_a_50ps_low = $&low_a8"
echo "nor2_8_b_50ps_low = $&low_b8"
echo "nor2_1_a_50ps_edge_stack = $&stack_a1"
echo "nor2_8_a_50ps_edge_stack = $&stack_a8"
.endc
.end
