* low-threshold inv_1 pin A charged by a real low-threshold inv_1, written apart from the product's decks
* Both inverters are typed here from the kit's inv_1 with the low-threshold
* devices, the p-device at the 0.35 um length of its first bin. The test puts
* the kit root in place of PDK_ROOT and, for each edge, the driver's input,
* its added load, the edge's direction and the slew levels in place of the
* capitals. The current through vmeas is the current into the pin,
* integrated from before the driver moves until the pin crosses 50 %.
.lib "PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" tt
.temp 25
.option reltol=1e-4

.subckt hand_lvt_inv A VGND VNB VPB VPWR Y
X0 VGND A Y VNB sky130_fd_pr__nfet_01v8_lvt w=650000u l=150000u
X1 VPWR A Y VPB sky130_fd_pr__pfet_01v8_lvt w=1e+06u l=350000u
.ends

vdd vdd 0 1.8
vin in 0 pwl(DRIVER_INPUT)
xdrv in 0 0 vdd vdd drv hand_lvt_inv
cx drv 0 EXTRA
vmeas drv a 0
xdut a 0 0 vdd vdd out hand_lvt_inv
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
