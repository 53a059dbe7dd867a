v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 30 0 0 {name=p_BL lab=BL}
C {iopin.sym} -400 60 0 0 {name=p_BLB lab=BLB}
C {ipin.sym} -400 90 0 0 {name=p_PCH lab=PCH}
C {iopin.sym} -400 120 0 0 {name=p_VDDL lab=VDDL}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=MPBL L=0.35 W=0.6 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=VDDL}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=PCH}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=BL}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=VDDL}
T {bitline pull-up, low threshold because its gate swings to VDDH; 0.6 um restores a read bitline within a few ns at ss 0 C, and a wider device only loads PCH (read energy)} 70 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 0 0 0 {name=MPBLB L=0.35 W=0.6 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 520 -30 0 1 {name=l5 sig_type=std_logic lab=VDDL}
C {lab_pin.sym} 480 0 0 0 {name=l6 sig_type=std_logic lab=PCH}
C {lab_pin.sym} 520 30 0 1 {name=l7 sig_type=std_logic lab=BLB}
C {lab_pin.sym} 520 0 0 1 {name=l8 sig_type=std_logic lab=VDDL}
T {as MPBL} 570 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 0 0 0 {name=MPEQ L=0.35 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 1 {name=l9 sig_type=std_logic lab=BLB}
C {lab_pin.sym} 980 0 0 0 {name=l10 sig_type=std_logic lab=PCH}
C {lab_pin.sym} 1020 30 0 1 {name=l11 sig_type=std_logic lab=BL}
C {lab_pin.sym} 1020 0 0 1 {name=l12 sig_type=std_logic lab=VDDL}
T {equaliser, minimum width} 1070 -10 0 0 0.2 0.2 {}
