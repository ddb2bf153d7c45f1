* low-threshold inv_1 driven by one measured driver edge, written apart from the product's decks
* The inverter is typed here from the kit's inv_1 with the low-threshold devices,
* the p-device at the 0.35 um length of its first bin. The test puts the kit root
* in place of PDK_ROOT, the edge's points in place of EDGE_POINTS, the load in
* place of LOAD and the two device models in place of NMODEL and PMODEL.
.lib "PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" tt
.temp 25
.option reltol=1e-4

.subckt hand_inv A VGND VNB VPB VPWR Y
X0 VGND A Y VNB NMODEL w=650000u l=150000u
X1 VPWR A Y VPB PMODEL w=1e+06u l=350000u
.ends

vdd vdd 0 1.8
vin in 0 pwl(EDGE_POINTS)
xinv in 0 0 vdd vdd out hand_inv
cout out 0 LOAD

.control
set num_threads=1
tran 0.1p 4n 0 0.1p
meas tran delay trig v(in) val=0.9 rise=1 targ v(out) val=0.9 fall=1
echo "hand_delay = $&delay"
.endc
.end
