v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 30 0 0 {name=p_RBL lab=RBL}
C {ipin.sym} -400 60 0 0 {name=p_RDEN lab=RDEN}
C {opin.sym} -400 90 0 0 {name=p_SAE lab=SAE}
C {opin.sym} -400 120 0 0 {name=p_SAEN lab=SAEN}
C {iopin.sym} -400 150 0 0 {name=p_VDDL lab=VDDL}
C {iopin.sym} -400 180 0 0 {name=p_VDDH lab=VDDH}
C {iopin.sym} -400 210 0 0 {name=p_VSS lab=VSS}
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
T {cuts the detector current once SAE has fired, minimum} 570 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 200 0 0 {name=MPP L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 170 0 1 {name=l21 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 980 200 0 0 {name=l22 sig_type=std_logic lab=RDEN}
C {lab_pin.sym} 1020 230 0 1 {name=l23 sig_type=std_logic lab=SAEB}
C {lab_pin.sym} 1020 200 0 1 {name=l24 sig_type=std_logic lab=VDDH}
T {presets SAEB to VDDH between reads, minimum} 1070 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 400 0 0 {name=MNG1 L=0.15 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l25 sig_type=std_logic lab=SAEB}
C {lab_pin.sym} -20 400 0 0 {name=l26 sig_type=std_logic lab=RBLB}
C {lab_pin.sym} 20 430 0 1 {name=l27 sig_type=std_logic lab=NG}
C {lab_pin.sym} 20 400 0 1 {name=l28 sig_type=std_logic lab=VSS}
T {evaluate, lvt because RBLB swings to VDDL only, 4 um for 0.23 uA at ss 0 C. With RBLB idling near 50 mV it leaks up to 6.4 nA at ff 70 C, about 0.1 V on SAEB before SAE is due there, so SAEB needs no keeper} 70 390 0 0 0.2 0.2 {}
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
C {lab_pin.sym} 980 400 0 0 {name=l34 sig_type=std_logic lab=SAEB}
C {lab_pin.sym} 1020 430 0 1 {name=l35 sig_type=std_logic lab=S1}
C {lab_pin.sym} 1020 400 0 1 {name=l36 sig_type=std_logic lab=VDDH}
T {first of three inverters that drive SAE at VDDH} 1070 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=MNI1 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l37 sig_type=std_logic lab=S1}
C {lab_pin.sym} -20 600 0 0 {name=l38 sig_type=std_logic lab=SAEB}
C {lab_pin.sym} 20 630 0 1 {name=l39 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 600 0 1 {name=l40 sig_type=std_logic lab=VSS}
T {minimum} 70 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 600 0 0 {name=MPI2 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 570 0 1 {name=l41 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 480 600 0 0 {name=l42 sig_type=std_logic lab=S1}
C {lab_pin.sym} 520 630 0 1 {name=l43 sig_type=std_logic lab=S2}
C {lab_pin.sym} 520 600 0 1 {name=l44 sig_type=std_logic lab=VDDH}
T {taper stage} 570 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 600 0 0 {name=MNI2 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 570 0 1 {name=l45 sig_type=std_logic lab=S2}
C {lab_pin.sym} 980 600 0 0 {name=l46 sig_type=std_logic lab=S1}
C {lab_pin.sym} 1020 630 0 1 {name=l47 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1020 600 0 1 {name=l48 sig_type=std_logic lab=VSS}
T {taper stage, pulls S2 down for the rise of SAE} 1070 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 800 0 0 {name=MPO L=0.15 W=4 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 770 0 1 {name=l49 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} -20 800 0 0 {name=l50 sig_type=std_logic lab=S2}
C {lab_pin.sym} 20 830 0 1 {name=l51 sig_type=std_logic lab=SAE}
C {lab_pin.sym} 20 800 0 1 {name=l52 sig_type=std_logic lab=VDDH}
T {SAE driver for 16 sense amplifiers and the SAEN inverter, rises within 5 ns} 70 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 800 0 0 {name=MNO L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 770 0 1 {name=l53 sig_type=std_logic lab=SAE}
C {lab_pin.sym} 480 800 0 0 {name=l54 sig_type=std_logic lab=S2}
C {lab_pin.sym} 520 830 0 1 {name=l55 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 520 800 0 1 {name=l56 sig_type=std_logic lab=VSS}
T {SAE reset} 570 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 800 0 0 {name=MPN L=0.35 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 770 0 1 {name=l57 sig_type=std_logic lab=VDDL}
C {lab_pin.sym} 980 800 0 0 {name=l58 sig_type=std_logic lab=SAE}
C {lab_pin.sym} 1020 830 0 1 {name=l59 sig_type=std_logic lab=SAEN}
C {lab_pin.sym} 1020 800 0 1 {name=l60 sig_type=std_logic lab=VDDL}
T {SAEN, the VDDL complement of SAE for the 16 output latches, 4 um so it rises within about 30 ns at ss 0 C} 1070 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1000 0 0 {name=MNN L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 970 0 1 {name=l61 sig_type=std_logic lab=SAEN}
C {lab_pin.sym} -20 1000 0 0 {name=l62 sig_type=std_logic lab=SAE}
C {lab_pin.sym} 20 1030 0 1 {name=l63 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 1000 0 1 {name=l64 sig_type=std_logic lab=VSS}
T {SAEN pull-down, its VDDH gate makes it fast} 70 990 0 0 0.2 0.2 {}
