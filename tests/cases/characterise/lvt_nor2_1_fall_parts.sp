* nor2_1 A falling output with the devices of each flavour, written apart from the product's decks
* Four nor2_1 subcircuits typed from the kit's: the kit's devices, the low
* flavour's, and each half of the low flavour alone. A straight 10 ps ramp
* (20 to 80 %) rises on A with B at 0 V, and each output drives 4.67 fF.
* Run it with `ngspice -b` after putting the kit root in place of PDK_ROOT.
* At the commit that added it, the 0.9 V delays were 29.13 ps (high), 30.93 ps
* (low), 24.41 ps (low n-devices only) and 37.12 ps (low p-devices only).
.lib "PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" tt
.temp 25
.option reltol=1e-4

.subckt nor_high A B VGND VNB VPB VPWR Y
X0 mid A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X1 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X2 VGND B Y VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X3 Y B mid VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
.ends
.subckt nor_low A B VGND VNB VPB VPWR Y
X0 mid A VPWR VPB sky130_fd_pr__pfet_01v8_lvt w=1e+06u l=350000u
X1 Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=650000u l=150000u
X2 VGND B Y VNB sky130_fd_pr__nfet_01v8_lvt w=650000u l=150000u
X3 Y B mid VPB sky130_fd_pr__pfet_01v8_lvt w=1e+06u l=350000u
.ends
.subckt nor_low_n A B VGND VNB VPB VPWR Y
X0 mid A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X1 Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=650000u l=150000u
X2 VGND B Y VNB sky130_fd_pr__nfet_01v8_lvt w=650000u l=150000u
X3 Y B mid VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
.ends
.subckt nor_low_p A B VGND VNB VPB VPWR Y
X0 mid A VPWR VPB sky130_fd_pr__pfet_01v8_lvt w=1e+06u l=350000u
X1 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X2 VGND B Y VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X3 Y B mid VPB sky130_fd_pr__pfet_01v8_lvt w=1e+06u l=350000u
.ends

vdd vdd 0 1.8
vin in 0 pwl(0 0 50p 0 66.667p 1.8)
xhigh in 0 0 0 vdd vdd y_high nor_high
xlow in 0 0 0 vdd vdd y_low nor_low
xlown in 0 0 0 vdd vdd y_low_n nor_low_n
xlowp in 0 0 0 vdd vdd y_low_p nor_low_p
chigh y_high 0 4.67f
clow y_low 0 4.67f
clown y_low_n 0 4.67f
clowp y_low_p 0 4.67f

.control
set num_threads=1
tran 0.05p 600p 0 0.05p
meas tran high trig v(in) val=0.9 rise=1 targ v(y_high) val=0.9 fall=1
meas tran low trig v(in) val=0.9 rise=1 targ v(y_low) val=0.9 fall=1
meas tran low_n trig v(in) val=0.9 rise=1 targ v(y_low_n) val=0.9 fall=1
meas tran low_p trig v(in) val=0.9 rise=1 targ v(y_low_p) val=0.9 fall=1
.endc
.end
