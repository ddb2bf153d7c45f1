* inv_1 edges, written apart from the product's decks
.lib "PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" tt
.include "PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
.temp 25

* 122.474 ps from 20 to 80 %, so 204.12 ps rail to rail
vdd vdd 0 1.8
vin in 0 pwl(0 0 0.5n 0 0.70412n 1.8 3n 1.8 3.20412n 0)
xinv in 0 0 vdd vdd out sky130_fd_sc_hd__inv_1
cout out 0 9.52062f

.control
set num_threads=1
tran 0.1p 6n 0 0.1p
meas tran fall_delay trig v(in) val=0.9 rise=1 targ v(out) val=0.9 fall=1
meas tran rise_delay trig v(in) val=0.9 fall=1 targ v(out) val=0.9 rise=1
meas tran fall_slew trig v(out) val=1.44 fall=1 targ v(out) val=0.36 fall=1
meas tran rise_slew trig v(out) val=0.36 rise=1 targ v(out) val=1.44 rise=1
echo "hand_fall_delay = $&fall_delay"
echo "hand_rise_delay = $&rise_delay"
echo "hand_fall_slew = $&fall_slew"
echo "hand_rise_slew = $&rise_slew"
.endc
.end
