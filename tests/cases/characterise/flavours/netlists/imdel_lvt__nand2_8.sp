* imdel_lvt__nand2_8 derived from sky130_fd_sc_hd__nand2_8, left under the kit name
.subckt sky130_fd_sc_hd__nand2_8 A B VGND VNB VPB VPWR Y
X0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_lvt w=1e+06u l=350000u
X1 a_27_47# B VGND VNB sky130_fd_pr__nfet_01v8_lvt w=650000u l=150000u
X2 a_27_47# B VGND VNB sky130_fd_pr__nfet_01v8_lvt w=650000u l=150000u
X3 VPWR A Y VPB sky130_fd_pr__pfet_01v8_lvt w=1e+06u l=350000u
X4 Y B VPWR VPB sky130_fd_pr__pfet_01v8_lvt w=1e+06u l=350000u
X5 Y A a_27_47# VNB sky130_fd_pr__nfet_01v8_lvt w=650000u l=150000u
X6 Y B VPWR VPB sky130_fd_pr__pfet_01v8_lvt w=1e+06u l=350000u
X7 VGND B a_27_47# VNB sky130_fd_pr__nfet_01v8_lvt w=650000u l=150000u
X8 Y A VPWR VPB sky130_fd_pr__pfet_01v8_lvt w=1e+06u l=350000u
X9 a_27_47# A Y VNB sky130_fd_pr__nfet_01v8_lvt w=650000u l=150000u
X10 Y A VPWR VPB sky130_fd_pr__pfet_01v8_lvt w=1e+06u l=350000u
X11 a_27_47# A Y VNB sky130_fd_pr__nfet_01v8_lvt w=650000u l=150000u
X12 VPWR B Y VPB sky130_fd_pr__pfet_01v8_lvt w=1e+06u l=350000u
X13 VPWR A Y VPB sky130_fd_pr__pfet_01v8_lvt w=1e+06u l=350000u
X14 VPWR A Y VPB sky130_fd_pr__pfet_01v8_lvt w=1e+06u l=350000u
X15 VGND B a_27_47# VNB sky130_fd_pr__nfet_01v8_lvt w=650000u l=150000u
X16 VPWR A Y VPB sky130_fd_pr__pfet_01v8_lvt w=1e+06u l=350000u
X17 Y A a_27_47# VNB sky130_fd_pr__nfet_01v8_lvt w=650000u l=150000u
X18 Y A a_27_47# VNB sky130_fd_pr__nfet_01v8_lvt w=650000u l=150000u
X19 Y A a_27_47# VNB sky130_fd_pr__nfet_01v8_lvt w=650000u l=150000u
X20 Y A VPWR VPB sky130_fd_pr__pfet_01v8_lvt w=1e+06u l=350000u
X21 a_27_47# A Y VNB sky130_fd_pr__nfet_01v8_lvt w=650000u l=150000u
X22 a_27_47# B VGND VNB sky130_fd_pr__nfet_01v8_lvt w=650000u l=150000u
X23 VGND B a_27_47# VNB sky130_fd_pr__nfet_01v8_lvt w=650000u l=150000u
X24 VPWR B Y VPB sky130_fd_pr__pfet_01v8_lvt w=1e+06u l=350000u
X25 a_27_47# B VGND VNB sky130_fd_pr__nfet_01v8_lvt w=650000u l=150000u
X26 a_27_47# A Y VNB sky130_fd_pr__nfet_01v8_lvt w=650000u l=150000u
X27 VPWR B Y VPB sky130_fd_pr__pfet_01v8_lvt w=1e+06u l=350000u
X28 VPWR B Y VPB sky130_fd_pr__pfet_01v8_lvt w=1e+06u l=350000u
X29 Y B VPWR VPB sky130_fd_pr__pfet_01v8_lvt w=1e+06u l=350000u
X30 VGND B a_27_47# VNB sky130_fd_pr__nfet_01v8_lvt w=650000u l=150000u
X31 Y B VPWR VPB sky130_fd_pr__pfet_01v8_lvt w=1e+06u l=350000u
.ends
