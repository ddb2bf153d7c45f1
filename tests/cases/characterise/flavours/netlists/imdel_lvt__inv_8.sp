* imdel_lvt__inv_8 derived from sky130_fd_sc_hd__inv_8
.subckt imdel_lvt__inv_8 A VGND VNB VPB VPWR Y
X0 VGND A Y VNB sky130_fd_pr__nfet_01v8_lvt w=650000u l=150000u
X1 VPWR A Y VPB sky130_fd_pr__pfet_01v8_lvt w=1e+06u l=350000u
X2 Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=650000u l=150000u
X3 Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=650000u l=150000u
X4 VPWR A Y VPB sky130_fd_pr__pfet_01v8_lvt w=1e+06u l=350000u
X5 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X6 Y A VPWR VPB sky130_fd_pr__pfet_01v8_lvt w=1e+06u l=350000u
X7 Y A VPWR VPB sky130_fd_pr__pfet_01v8_lvt w=1e+06u l=350000u
X8 Y A VPWR VPB sky130_fd_pr__pfet_01v8_lvt w=1e+06u l=350000u
X9 VPWR A Y VPB sky130_fd_pr__pfet_01v8_lvt w=1e+06u l=350000u
X10 VGND A Y VNB sky130_fd_pr__nfet_01v8_lvt w=650000u l=150000u
X11 Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=650000u l=150000u
X12 Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=650000u l=150000u
X13 VGND A Y VNB sky130_fd_pr__nfet_01v8_lvt w=650000u l=150000u
X14 VGND A Y VNB sky130_fd_pr__nfet_01v8_lvt w=650000u l=150000u
X15 VPWR A Y VPB sky130_fd_pr__pfet_01v8_lvt w=1e+06u l=350000u
.ends
