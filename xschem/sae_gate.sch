v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 30 0 0 {name=p_RBL lab=RBL}
C {ipin.sym} -400 60 0 0 {name=p_RDEN lab=RDEN}
C {opin.sym} -400 90 0 0 {name=p_PASS lab=PASS}
C {opin.sym} -400 120 0 0 {name=p_HDR lab=HDR}
C {opin.sym} -400 150 0 0 {name=p_SAE lab=SAE}
C {opin.sym} -400 180 0 0 {name=p_SAED lab=SAED}
C {opin.sym} -400 210 0 0 {name=p_RST lab=RST}
C {iopin.sym} -400 240 0 0 {name=p_VDDL lab=VDDL}
C {iopin.sym} -400 270 0 0 {name=p_VDDH lab=VDDH}
C {iopin.sym} -400 300 0 0 {name=p_VSS lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=MPR1 L=0.35 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=VDDL}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=RBL}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=PR}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=VDDL}
T {RBL detector pull-up, stacked with MPR2 because it is off in standby} 70 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 0 0 0 {name=MPR2 L=0.35 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 520 -30 0 1 {name=l5 sig_type=std_logic lab=PR}
C {lab_pin.sym} 480 0 0 0 {name=l6 sig_type=std_logic lab=RBL}
C {lab_pin.sym} 520 30 0 1 {name=l7 sig_type=std_logic lab=RBLB}
C {lab_pin.sym} 520 0 0 1 {name=l8 sig_type=std_logic lab=VDDL}
T {as MPR1} 570 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 0 0 0 {name=MPD1 L=0.35 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 1 {name=l9 sig_type=std_logic lab=RBLB}
C {lab_pin.sym} 980 0 0 0 {name=l10 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1020 30 0 1 {name=l11 sig_type=std_logic lab=PD}
C {lab_pin.sym} 1020 0 0 1 {name=l12 sig_type=std_logic lab=RBLB}
T {detector load, a PMOS against a PMOS so that the trip stays at 0.24 to 0.25 V at every corner, its well on its source} 1070 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 200 0 0 {name=MPD2 L=0.35 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l13 sig_type=std_logic lab=PD}
C {lab_pin.sym} -20 200 0 0 {name=l14 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 230 0 1 {name=l15 sig_type=std_logic lab=NS}
C {lab_pin.sym} 20 200 0 1 {name=l16 sig_type=std_logic lab=PD}
T {as MPD1, stacked to match MPR1 and MPR2} 70 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 200 0 0 {name=MNS L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 170 0 1 {name=l17 sig_type=std_logic lab=NS}
C {lab_pin.sym} 480 200 0 0 {name=l18 sig_type=std_logic lab=S2}
C {lab_pin.sym} 520 230 0 1 {name=l19 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 520 200 0 1 {name=l20 sig_type=std_logic lab=VSS}
T {cuts the detector current once the latch has fired, minimum} 570 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 200 0 0 {name=MPP L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 170 0 1 {name=l21 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 980 200 0 0 {name=l22 sig_type=std_logic lab=RDEN}
C {lab_pin.sym} 1020 230 0 1 {name=l23 sig_type=std_logic lab=DYN}
C {lab_pin.sym} 1020 200 0 1 {name=l24 sig_type=std_logic lab=VDDH}
T {presets DYN to VDDH between reads, minimum} 1070 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 400 0 0 {name=MNG1 L=0.15 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l25 sig_type=std_logic lab=DYN}
C {lab_pin.sym} -20 400 0 0 {name=l26 sig_type=std_logic lab=RBLB}
C {lab_pin.sym} 20 430 0 1 {name=l27 sig_type=std_logic lab=NG}
C {lab_pin.sym} 20 400 0 1 {name=l28 sig_type=std_logic lab=VSS}
T {evaluate, lvt because RBLB swings to VDDL only, 4 um for 0.23 uA at ss 0 C. With RBLB idling near 50 mV it leaks up to 6.4 nA at ff 70 C, about 0.1 V on DYN before the read is due there, so DYN needs no keeper} 70 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 400 0 0 {name=MNG2 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 370 0 1 {name=l29 sig_type=std_logic lab=NG}
C {lab_pin.sym} 480 400 0 0 {name=l30 sig_type=std_logic lab=RDEN}
C {lab_pin.sym} 520 430 0 1 {name=l31 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 520 400 0 1 {name=l32 sig_type=std_logic lab=VSS}
T {evaluate foot, RDEN at VDDH makes it strong, off between reads} 570 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 400 0 0 {name=MPI1 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 370 0 1 {name=l33 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 980 400 0 0 {name=l34 sig_type=std_logic lab=DYN}
C {lab_pin.sym} 1020 430 0 1 {name=l35 sig_type=std_logic lab=FIRE}
C {lab_pin.sym} 1020 400 0 1 {name=l36 sig_type=std_logic lab=VDDH}
T {FIRE, high once RBL has tripped the detector} 1070 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=MNI1 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l37 sig_type=std_logic lab=FIRE}
C {lab_pin.sym} -20 600 0 0 {name=l38 sig_type=std_logic lab=DYN}
C {lab_pin.sym} 20 630 0 1 {name=l39 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 600 0 1 {name=l40 sig_type=std_logic lab=VSS}
T {minimum} 70 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 600 0 0 {name=MPI2 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 570 0 1 {name=l41 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 480 600 0 0 {name=l42 sig_type=std_logic lab=FIRE}
C {lab_pin.sym} 520 630 0 1 {name=l43 sig_type=std_logic lab=S2}
C {lab_pin.sym} 520 600 0 1 {name=l44 sig_type=std_logic lab=VDDH}
T {S2, the detector cut} 570 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 600 0 0 {name=MNI2 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 570 0 1 {name=l45 sig_type=std_logic lab=S2}
C {lab_pin.sym} 980 600 0 0 {name=l46 sig_type=std_logic lab=FIRE}
C {lab_pin.sym} 1020 630 0 1 {name=l47 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1020 600 0 1 {name=l48 sig_type=std_logic lab=VSS}
T {minimum} 1070 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 800 0 0 {name=MPRB L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 770 0 1 {name=l49 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} -20 800 0 0 {name=l50 sig_type=std_logic lab=RDEN}
C {lab_pin.sym} 20 830 0 1 {name=l51 sig_type=std_logic lab=RDENB}
C {lab_pin.sym} 20 800 0 1 {name=l52 sig_type=std_logic lab=VDDH}
T {RDENB for the sampling gate, minimum} 70 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 800 0 0 {name=MNRB L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 770 0 1 {name=l53 sig_type=std_logic lab=RDENB}
C {lab_pin.sym} 480 800 0 0 {name=l54 sig_type=std_logic lab=RDEN}
C {lab_pin.sym} 520 830 0 1 {name=l55 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 520 800 0 1 {name=l56 sig_type=std_logic lab=VSS}
T {minimum} 570 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 800 0 0 {name=MPA1 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 770 0 1 {name=l57 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 980 800 0 0 {name=l58 sig_type=std_logic lab=FIRE}
C {lab_pin.sym} 1020 830 0 1 {name=l59 sig_type=std_logic lab=PA}
C {lab_pin.sym} 1020 800 0 1 {name=l60 sig_type=std_logic lab=VDDH}
T {PASS, high from RDEN until the latch fires. It drives 32 pass gates and falls before the header opens} 1070 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1000 0 0 {name=MPA2 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 970 0 1 {name=l61 sig_type=std_logic lab=PA}
C {lab_pin.sym} -20 1000 0 0 {name=l62 sig_type=std_logic lab=RDENB}
C {lab_pin.sym} 20 1030 0 1 {name=l63 sig_type=std_logic lab=PASS}
C {lab_pin.sym} 20 1000 0 1 {name=l64 sig_type=std_logic lab=VDDH}
T {second of the NOR stack} 70 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 1000 0 0 {name=MNA1 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 970 0 1 {name=l65 sig_type=std_logic lab=PASS}
C {lab_pin.sym} 480 1000 0 0 {name=l66 sig_type=std_logic lab=FIRE}
C {lab_pin.sym} 520 1030 0 1 {name=l67 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 520 1000 0 1 {name=l68 sig_type=std_logic lab=VSS}
T {isolates the bitlines within about 1 ns of FIRE at ss 0 C} 570 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1000 0 0 {name=MNA2 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 970 0 1 {name=l69 sig_type=std_logic lab=PASS}
C {lab_pin.sym} 980 1000 0 0 {name=l70 sig_type=std_logic lab=RDENB}
C {lab_pin.sym} 1020 1030 0 1 {name=l71 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1020 1000 0 1 {name=l72 sig_type=std_logic lab=VSS}
T {PASS low outside reads, so writes never reach the sense nodes} 1070 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1200 0 0 {name=MPB L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1170 0 1 {name=l73 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} -20 1200 0 0 {name=l74 sig_type=std_logic lab=PASS}
C {lab_pin.sym} 20 1230 0 1 {name=l75 sig_type=std_logic lab=PASSB}
C {lab_pin.sym} 20 1200 0 1 {name=l76 sig_type=std_logic lab=VDDH}
T {PASSB, minimum} 70 1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 1200 0 0 {name=MNB L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 1170 0 1 {name=l77 sig_type=std_logic lab=PASSB}
C {lab_pin.sym} 480 1200 0 0 {name=l78 sig_type=std_logic lab=PASS}
C {lab_pin.sym} 520 1230 0 1 {name=l79 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 520 1200 0 1 {name=l80 sig_type=std_logic lab=VSS}
T {minimum} 570 1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 1200 0 0 {name=MPH1 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 1170 0 1 {name=l81 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 980 1200 0 0 {name=l82 sig_type=std_logic lab=FIRE}
C {lab_pin.sym} 1020 1230 0 1 {name=l83 sig_type=std_logic lab=HDR}
C {lab_pin.sym} 1020 1200 0 1 {name=l84 sig_type=std_logic lab=VDDH}
T {HDR, active low, opens the 16 headers only once PASS has fallen} 1070 1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1400 0 0 {name=MPH2 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1370 0 1 {name=l85 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} -20 1400 0 0 {name=l86 sig_type=std_logic lab=PASSB}
C {lab_pin.sym} 20 1430 0 1 {name=l87 sig_type=std_logic lab=HDR}
C {lab_pin.sym} 20 1400 0 1 {name=l88 sig_type=std_logic lab=VDDH}
T {as MPH1} 70 1390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 1400 0 0 {name=MNH1 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 1370 0 1 {name=l89 sig_type=std_logic lab=HDR}
C {lab_pin.sym} 480 1400 0 0 {name=l90 sig_type=std_logic lab=FIRE}
C {lab_pin.sym} 520 1430 0 1 {name=l91 sig_type=std_logic lab=HN}
C {lab_pin.sym} 520 1400 0 1 {name=l92 sig_type=std_logic lab=VSS}
T {pulls the 16 header gates down within about 1 ns} 570 1390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1400 0 0 {name=MNH2 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 1370 0 1 {name=l93 sig_type=std_logic lab=HN}
C {lab_pin.sym} 980 1400 0 0 {name=l94 sig_type=std_logic lab=PASSB}
C {lab_pin.sym} 1020 1430 0 1 {name=l95 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1020 1400 0 1 {name=l96 sig_type=std_logic lab=VSS}
T {second of the stack} 1070 1390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1600 0 0 {name=MPO L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1570 0 1 {name=l97 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} -20 1600 0 0 {name=l98 sig_type=std_logic lab=HDR}
C {lab_pin.sym} 20 1630 0 1 {name=l99 sig_type=std_logic lab=SAE}
C {lab_pin.sym} 20 1600 0 1 {name=l100 sig_type=std_logic lab=VDDH}
T {SAE, the 16 tails, on with the headers} 70 1590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 1600 0 0 {name=MNO L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 1570 0 1 {name=l101 sig_type=std_logic lab=SAE}
C {lab_pin.sym} 480 1600 0 0 {name=l102 sig_type=std_logic lab=HDR}
C {lab_pin.sym} 520 1630 0 1 {name=l103 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 520 1600 0 1 {name=l104 sig_type=std_logic lab=VSS}
T {SAE reset} 570 1590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 1600 0 0 {name=MPSD1 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 1570 0 1 {name=l105 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 980 1600 0 0 {name=l106 sig_type=std_logic lab=SAE}
C {lab_pin.sym} 1020 1630 0 1 {name=l107 sig_type=std_logic lab=SD1}
C {lab_pin.sym} 1020 1600 0 1 {name=l108 sig_type=std_logic lab=VDDH}
T {first of three starved stages that delay the rise of SAED, so that every latch has resolved before the output latches see it. Their falls are fast, so SAED falls soon after SAE} 1070 1590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1800 0 0 {name=MNSD1 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1770 0 1 {name=l109 sig_type=std_logic lab=SX1}
C {lab_pin.sym} -20 1800 0 0 {name=l110 sig_type=std_logic lab=SAE}
C {lab_pin.sym} 20 1830 0 1 {name=l111 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 1800 0 1 {name=l112 sig_type=std_logic lab=VSS}
T {minimum} 70 1790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 1800 0 0 {name=MNSS1 L=8 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 1770 0 1 {name=l113 sig_type=std_logic lab=SD1}
C {lab_pin.sym} 480 1800 0 0 {name=l114 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 520 1830 0 1 {name=l115 sig_type=std_logic lab=SX1}
C {lab_pin.sym} 520 1800 0 1 {name=l116 sig_type=std_logic lab=VSS}
T {starving device, always on, its gate never switches. It sits next to SD1, so that its own channel charge must leave through it as well} 570 1790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 1800 0 0 {name=MPSS2 L=8 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 1770 0 1 {name=l117 sig_type=std_logic lab=SY2}
C {lab_pin.sym} 980 1800 0 0 {name=l118 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1020 1830 0 1 {name=l119 sig_type=std_logic lab=SD2}
C {lab_pin.sym} 1020 1800 0 1 {name=l120 sig_type=std_logic lab=VDDH}
T {as MNSS1, for the rise of SD2} 1070 1790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2000 0 0 {name=MPSD2 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1970 0 1 {name=l121 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} -20 2000 0 0 {name=l122 sig_type=std_logic lab=SD1}
C {lab_pin.sym} 20 2030 0 1 {name=l123 sig_type=std_logic lab=SY2}
C {lab_pin.sym} 20 2000 0 1 {name=l124 sig_type=std_logic lab=VDDH}
T {minimum} 70 1990 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 2000 0 0 {name=MNSD2 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 1970 0 1 {name=l125 sig_type=std_logic lab=SD2}
C {lab_pin.sym} 480 2000 0 0 {name=l126 sig_type=std_logic lab=SD1}
C {lab_pin.sym} 520 2030 0 1 {name=l127 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 520 2000 0 1 {name=l128 sig_type=std_logic lab=VSS}
T {minimum} 570 1990 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 2000 0 0 {name=MPSD3 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 1970 0 1 {name=l129 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 980 2000 0 0 {name=l130 sig_type=std_logic lab=SD2}
C {lab_pin.sym} 1020 2030 0 1 {name=l131 sig_type=std_logic lab=SD3}
C {lab_pin.sym} 1020 2000 0 1 {name=l132 sig_type=std_logic lab=VDDH}
T {minimum} 1070 1990 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2200 0 0 {name=MNSD3 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2170 0 1 {name=l133 sig_type=std_logic lab=SX3}
C {lab_pin.sym} -20 2200 0 0 {name=l134 sig_type=std_logic lab=SD2}
C {lab_pin.sym} 20 2230 0 1 {name=l135 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 2200 0 1 {name=l136 sig_type=std_logic lab=VSS}
T {minimum} 70 2190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 2200 0 0 {name=MNSS3 L=8 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 2170 0 1 {name=l137 sig_type=std_logic lab=SD3}
C {lab_pin.sym} 480 2200 0 0 {name=l138 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 520 2230 0 1 {name=l139 sig_type=std_logic lab=SX3}
C {lab_pin.sym} 520 2200 0 1 {name=l140 sig_type=std_logic lab=VSS}
T {as MNSS1} 570 2190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 2200 0 0 {name=MPE L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 2170 0 1 {name=l141 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 980 2200 0 0 {name=l142 sig_type=std_logic lab=SD3}
C {lab_pin.sym} 1020 2230 0 1 {name=l143 sig_type=std_logic lab=SAED}
C {lab_pin.sym} 1020 2200 0 1 {name=l144 sig_type=std_logic lab=VDDH}
T {SAED, the 32 output latch enables} 1070 2190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2400 0 0 {name=MNE L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2370 0 1 {name=l145 sig_type=std_logic lab=SAED}
C {lab_pin.sym} -20 2400 0 0 {name=l146 sig_type=std_logic lab=SD3}
C {lab_pin.sym} 20 2430 0 1 {name=l147 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 2400 0 1 {name=l148 sig_type=std_logic lab=VSS}
T {SAED reset} 70 2390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 2400 0 0 {name=MPT1 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 2370 0 1 {name=l149 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 480 2400 0 0 {name=l150 sig_type=std_logic lab=RDEN}
C {lab_pin.sym} 520 2430 0 1 {name=l151 sig_type=std_logic lab=RT}
C {lab_pin.sym} 520 2400 0 1 {name=l152 sig_type=std_logic lab=VDDH}
T {RST, high only while RDEN and SAED are both low, so that the sense nodes return to VDDL after the output latch has closed} 570 2390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 2400 0 0 {name=MPT2 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 2370 0 1 {name=l153 sig_type=std_logic lab=RT}
C {lab_pin.sym} 980 2400 0 0 {name=l154 sig_type=std_logic lab=SAED}
C {lab_pin.sym} 1020 2430 0 1 {name=l155 sig_type=std_logic lab=RST}
C {lab_pin.sym} 1020 2400 0 1 {name=l156 sig_type=std_logic lab=VDDH}
T {second of the NOR stack} 1070 2390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2600 0 0 {name=MNT1 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2570 0 1 {name=l157 sig_type=std_logic lab=RST}
C {lab_pin.sym} -20 2600 0 0 {name=l158 sig_type=std_logic lab=RDEN}
C {lab_pin.sym} 20 2630 0 1 {name=l159 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 2600 0 1 {name=l160 sig_type=std_logic lab=VSS}
T {ends the return at the start of a read} 70 2590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 2600 0 0 {name=MNT2 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 2570 0 1 {name=l161 sig_type=std_logic lab=RST}
C {lab_pin.sym} 480 2600 0 0 {name=l162 sig_type=std_logic lab=SAED}
C {lab_pin.sym} 520 2630 0 1 {name=l163 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 520 2600 0 1 {name=l164 sig_type=std_logic lab=VSS}
T {as MNT1} 570 2590 0 0 0.2 0.2 {}
