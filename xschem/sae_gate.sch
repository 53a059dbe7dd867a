v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 30 0 0 {name=p_RBL lab=RBL}
C {ipin.sym} -300 60 0 0 {name=p_RDEN lab=RDEN}
C {opin.sym} -300 90 0 0 {name=p_SAE lab=SAE}
C {iopin.sym} -300 120 0 0 {name=p_VDDL lab=VDDL}
C {iopin.sym} -300 150 0 0 {name=p_VSS lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=MPR1 L=0.35 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=VDDL}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=RBL}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=PR}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=VDDL}
T {RBL detector, lvt stacked with MPR2 because it is off in standby} 70 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 0 0 0 {name=MPR2 L=0.35 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l5 sig_type=std_logic lab=PR}
C {lab_pin.sym} 380 0 0 0 {name=l6 sig_type=std_logic lab=RBL}
C {lab_pin.sym} 420 30 0 1 {name=l7 sig_type=std_logic lab=RBLB}
C {lab_pin.sym} 420 0 0 1 {name=l8 sig_type=std_logic lab=VDDL}
T {RBL detector, stack puts the trip near VDDL/2} 470 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 0 0 0 {name=MNR L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l9 sig_type=std_logic lab=RBLB}
C {lab_pin.sym} 780 0 0 0 {name=l10 sig_type=std_logic lab=RBL}
C {lab_pin.sym} 820 30 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 0 0 1 {name=l12 sig_type=std_logic lab=VSS}
T {RBL detector pull-down, minimum lvt width} 870 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 0 0 0 {name=MPG1 L=0.35 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l13 sig_type=std_logic lab=VDDL}
C {lab_pin.sym} 1180 0 0 0 {name=l14 sig_type=std_logic lab=RDEN}
C {lab_pin.sym} 1220 30 0 1 {name=l15 sig_type=std_logic lab=SAEB}
C {lab_pin.sym} 1220 0 0 1 {name=l16 sig_type=std_logic lab=VDDL}
T {SAEB reset, its VDDH gate level cuts it off during a read} 1270 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 200 0 0 {name=MNG1 L=0.15 W=10 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l17 sig_type=std_logic lab=SAEB}
C {lab_pin.sym} -20 200 0 0 {name=l18 sig_type=std_logic lab=RBLB}
C {lab_pin.sym} 20 230 0 1 {name=l19 sig_type=std_logic lab=NG}
C {lab_pin.sym} 20 200 0 1 {name=l20 sig_type=std_logic lab=VSS}
T {evaluate, wide because the lvt NMOS is weakest at ss 0 C} 70 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 200 0 0 {name=MNG2 L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 170 0 1 {name=l21 sig_type=std_logic lab=NG}
C {lab_pin.sym} 380 200 0 0 {name=l22 sig_type=std_logic lab=RDEN}
C {lab_pin.sym} 420 230 0 1 {name=l23 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 200 0 1 {name=l24 sig_type=std_logic lab=VSS}
T {evaluate, its VDDH gate level makes it strong} 470 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 200 0 0 {name=MPO1 L=0.35 W=6 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 170 0 1 {name=l25 sig_type=std_logic lab=VDDL}
C {lab_pin.sym} 780 200 0 0 {name=l26 sig_type=std_logic lab=SAEB}
C {lab_pin.sym} 820 230 0 1 {name=l27 sig_type=std_logic lab=PO}
C {lab_pin.sym} 820 200 0 1 {name=l28 sig_type=std_logic lab=VDDL}
T {SAE driver for 16 sense amplifiers, lvt stacked because it is off in standby} 870 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 200 0 0 {name=MPO2 L=0.35 W=6 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 170 0 1 {name=l29 sig_type=std_logic lab=PO}
C {lab_pin.sym} 1180 200 0 0 {name=l30 sig_type=std_logic lab=SAEB}
C {lab_pin.sym} 1220 230 0 1 {name=l31 sig_type=std_logic lab=SAE}
C {lab_pin.sym} 1220 200 0 1 {name=l32 sig_type=std_logic lab=VDDL}
T {SAE driver, as MPO1} 1270 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 400 0 0 {name=MNO L=0.15 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l33 sig_type=std_logic lab=SAE}
C {lab_pin.sym} -20 400 0 0 {name=l34 sig_type=std_logic lab=SAEB}
C {lab_pin.sym} 20 430 0 1 {name=l35 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 400 0 1 {name=l36 sig_type=std_logic lab=VSS}
T {SAE reset, wide so SAE falls within about 200 ns at ss 0 C} 70 390 0 0 0.2 0.2 {}
