* inv_1 driven by one measured driver edge, written apart from the product's decks
* The test puts the kit root in place of PDK_ROOT, the edge's points in place of
* EDGE_POINTS and the measurement directions and levels in place of the capitals.
.lib "PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" tt
.include "PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
.temp 25
.option reltol=1e-4

vdd vdd 0 1.8
vin in 0 pwl(EDGE_POINTS)
xinv in 0 0 vdd vdd out sky130_fd_sc_hd__inv_1
cout out 0 9.52062f

.control
set num_threads=1
tran 0.1p 3n 0 0.1p
meas tran delay trig v(in) val=0.9 IN_DIR=1 targ v(out) val=0.9 OUT_DIR=1
meas tran slew trig v(out) val=SLEW_FROM OUT_DIR=1 targ v(out) val=SLEW_TO OUT_DIR=1
echo "hand_delay = $&delay"
echo "hand_slew = $&slew"
.endc
.end
