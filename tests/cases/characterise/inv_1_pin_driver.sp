* inv_1 pin A charged by a real inv_1, written apart from the product's decks
* The test puts the kit root in place of PDK_ROOT and, for each edge, the
* driver's input, its added load, the edge's direction and the slew levels
* in place of the capitals. The current through vmeas is the current into
* the pin, integrated from before the driver moves until the pin crosses 50 %.
.lib "PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" tt
.include "PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
.temp 25
.option reltol=1e-4

vdd vdd 0 1.8
vin in 0 pwl(DRIVER_INPUT)
xdrv in 0 0 vdd vdd drv sky130_fd_sc_hd__inv_1
cx drv 0 EXTRA
vmeas drv a 0
xdut a 0 0 vdd vdd out sky130_fd_sc_hd__inv_1
cout out 0 LOAD

.control
set num_threads=1
tran 0.2p 4n 0 0.2p
meas tran half when v(a)=0.9 DIR=1
meas tran charge integ i(vmeas) from=0n to=$&half
meas tran slew trig v(a) val=SLEW_FROM DIR=1 targ v(a) val=SLEW_TO DIR=1
echo "hand_charge = $&charge"
echo "hand_slew = $&slew"
.endc
.end
