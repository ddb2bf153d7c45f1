* imdel_lvt__nor2_1 derived from sky130_fd_sc_hd__nor2_1
.subckt imdel_lvt__nor2_1 A B VGND VNB VPB VPWR Y
X0 a_109_297# A VPWR VPB sky130_fd_pr__pfet_01v8_lvt w=1e+06u l=350000u
X1 Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=650000u l=150000u
X2 VGND B Y VNB w=650000u l=150000u
X3 Y B a_109_297# VPB sky130_fd_pr__pfet_01v8_lvt w=1e+06u l=350000u
.ends
