* inv_1 on the made-up imdel_rise waveform of shaped.lib, written apart from the product's decks
.lib "PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" tt
.include "PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
.temp 25
.option reltol=1e-4

* the imdel_rise row at 0.1 ns, whose 20 to 80 % time is 80.4 ps, times 0.1 / 0.0804
* so that 20 to 80 % takes 100 ps, starting at 50 ps
vdd vdd 0 1.8
vin in 0 pwl(
+ 0 0  50p 0  56.219294p 0.090  62.444030p 0.180
+ 68.688200p 0.270  74.975124p 0.360  81.337453p 0.450  87.817164p 0.540
+ 94.465563p 0.630  101.343284p 0.720  108.520289p 0.810  116.075871p 0.900
+ 124.098647p 0.990  132.686567p 1.080  141.946906p 1.170  151.996269p 1.260
+ 162.960588p 1.350  174.975124p 1.440  188.184468p 1.530  202.742537p 1.620
+ 218.812578p 1.710  236.567164p 1.800
+ )
xinv in 0 0 vdd vdd out sky130_fd_sc_hd__inv_1
cout out 0 10f

.control
set num_threads=1
tran 0.25p 1n 0 0.25p
meas tran fall_delay trig v(in) val=0.9 rise=1 targ v(out) val=0.9 fall=1
meas tran input_slew trig v(in) val=0.36 rise=1 targ v(in) val=1.44 rise=1
echo "hand_delay = $&fall_delay"
echo "hand_input_slew = $&input_slew"
.endc
.end
