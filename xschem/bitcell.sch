v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 30 0 0 {name=p_BL lab=BL}
C {iopin.sym} -300 60 0 0 {name=p_BLB lab=BLB}
C {ipin.sym} -300 90 0 0 {name=p_WL lab=WL}
C {iopin.sym} -300 120 0 0 {name=p_VDDL lab=VDDL}
C {iopin.sym} -300 150 0 0 {name=p_VSS lab=VSS}
C {iopin.sym} -300 180 0 0 {name=p_VB lab=VB}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=MPU1 L=0.6 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=VDDL}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=QB}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=Q}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=VB}
T {L 0.6 balances the sf 0 C read against the fs 70 C hold} 70 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 150 0 0 {name=MPD1 L=0.15 W=1.68 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 120 0 1 {name=l5 sig_type=std_logic lab=Q}
C {lab_pin.sym} -20 150 0 0 {name=l6 sig_type=std_logic lab=QB}
C {lab_pin.sym} 20 180 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 150 0 1 {name=l8 sig_type=std_logic lab=VB}
T {four times the pass gate, keeps the read 0 low} 70 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 0 0 0 {name=MPU2 L=0.6 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 520 -30 0 1 {name=l9 sig_type=std_logic lab=VDDL}
C {lab_pin.sym} 480 0 0 0 {name=l10 sig_type=std_logic lab=Q}
C {lab_pin.sym} 520 30 0 1 {name=l11 sig_type=std_logic lab=QB}
C {lab_pin.sym} 520 0 0 1 {name=l12 sig_type=std_logic lab=VB}
T {as MPU1} 570 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 150 0 0 {name=MPD2 L=0.15 W=1.68 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 520 120 0 1 {name=l13 sig_type=std_logic lab=QB}
C {lab_pin.sym} 480 150 0 0 {name=l14 sig_type=std_logic lab=Q}
C {lab_pin.sym} 520 180 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 520 150 0 1 {name=l16 sig_type=std_logic lab=VB}
T {as MPD1} 570 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 350 0 0 {name=MPG1 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 320 0 1 {name=l17 sig_type=std_logic lab=BL}
C {lab_pin.sym} -20 350 0 0 {name=l18 sig_type=std_logic lab=WL}
C {lab_pin.sym} 20 380 0 1 {name=l19 sig_type=std_logic lab=Q}
C {lab_pin.sym} 20 350 0 1 {name=l20 sig_type=std_logic lab=VB}
T {narrowest modelled lvt width} 70 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 350 0 0 {name=MPG2 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 520 320 0 1 {name=l21 sig_type=std_logic lab=BLB}
C {lab_pin.sym} 480 350 0 0 {name=l22 sig_type=std_logic lab=WL}
C {lab_pin.sym} 520 380 0 1 {name=l23 sig_type=std_logic lab=QB}
C {lab_pin.sym} 520 350 0 1 {name=l24 sig_type=std_logic lab=VB}
T {as MPG1} 570 340 0 0 0.2 0.2 {}
