* Made up for tests/flipflop_standby.test: a cell in the kit's netlist style
.subckt latch_cell D VGND VNB VPB VPWR Q
X0 VPWR D Q VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u
X1 Q D VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X2 Q D VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
.ends
