* Made up for tests/flipflop_standby.test: the same cell as Magic extracts it
.subckt latch_cell D VGND VNB VPB VPWR Q
X0 VGND D Q VNB sky130_fd_pr__nfet_01v8 ad=0.169 pd=1.82 as=0.08775 ps=0.92 w=0.65 l=0.15
X1 Q D VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.0567 pd=0.69 as=0.1092 ps=1.36 w=0.42 l=0.15
X2 Q D VGND VNB sky130_fd_pr__nfet_01v8 ad=0.1 pd=1.1 as=0.2 ps=2.2 w=0.65 l=0.15
.ends
