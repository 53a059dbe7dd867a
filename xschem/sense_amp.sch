v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 30 0 0 {name=p_BL lab=BL}
C {iopin.sym} -400 60 0 0 {name=p_BLB lab=BLB}
C {ipin.sym} -400 90 0 0 {name=p_SAE lab=SAE}
C {ipin.sym} -400 120 0 0 {name=p_SAEN lab=SAEN}
C {opin.sym} -400 150 0 0 {name=p_DL lab=DL}
C {opin.sym} -400 180 0 0 {name=p_DLB lab=DLB}
C {iopin.sym} -400 210 0 0 {name=p_VDDL lab=VDDL}
C {iopin.sym} -400 240 0 0 {name=p_VSS lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=MPPL L=0.35 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=BL}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=SAE}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=OUTL}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=VDDL}
T {pass gate, OUTL follows BL while SAE is low. Low threshold so a low OUTL recovers within one precharge at sf 0 C. Small, since every um2 of gate on SAE costs read energy at VDDH. SAE at VDDH holds it off hard after the decision.} 70 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 0 0 0 {name=MPPR L=0.35 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 520 -30 0 1 {name=l5 sig_type=std_logic lab=BLB}
C {lab_pin.sym} 480 0 0 0 {name=l6 sig_type=std_logic lab=SAE}
C {lab_pin.sym} 520 30 0 1 {name=l7 sig_type=std_logic lab=OUTR}
C {lab_pin.sym} 520 0 0 1 {name=l8 sig_type=std_logic lab=VDDL}
T {as MPPL} 570 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 0 0 0 {name=MPRT L=0.35 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 1 {name=l9 sig_type=std_logic lab=VDDL}
C {lab_pin.sym} 980 0 0 0 {name=l10 sig_type=std_logic lab=SAE}
C {lab_pin.sym} 1020 30 0 1 {name=l11 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 1020 0 0 1 {name=l12 sig_type=std_logic lab=VDDL}
T {holds TAIL at VDDL between reads} 1070 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 200 0 0 {name=MNTAIL L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l13 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} -20 200 0 0 {name=l14 sig_type=std_logic lab=SAE}
C {lab_pin.sym} 20 230 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 200 0 1 {name=l16 sig_type=std_logic lab=VSS}
T {tail switch, its VDDH gate makes 1 um carry more than the latch pair can} 70 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 200 0 0 {name=MNXL L=0.3 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 520 170 0 1 {name=l17 sig_type=std_logic lab=OUTL}
C {lab_pin.sym} 480 200 0 0 {name=l18 sig_type=std_logic lab=OUTR}
C {lab_pin.sym} 520 230 0 1 {name=l19 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 520 200 0 1 {name=l20 sig_type=std_logic lab=VSS}
T {latch NMOS, 1.2 um2, the offset sigma is 8.81 mV at most (scripts/sense_offset.tcl). Wider or shorter ones load OUTL and slow the latch at ss 0 C} 570 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 200 0 0 {name=MNXR L=0.3 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 170 0 1 {name=l21 sig_type=std_logic lab=OUTR}
C {lab_pin.sym} 980 200 0 0 {name=l22 sig_type=std_logic lab=OUTL}
C {lab_pin.sym} 1020 230 0 1 {name=l23 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 1020 200 0 1 {name=l24 sig_type=std_logic lab=VSS}
T {as MNXL} 1070 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 400 0 0 {name=MPXL L=0.5 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l25 sig_type=std_logic lab=VDDL}
C {lab_pin.sym} -20 400 0 0 {name=l26 sig_type=std_logic lab=OUTR}
C {lab_pin.sym} 20 430 0 1 {name=l27 sig_type=std_logic lab=OUTL}
C {lab_pin.sym} 20 400 0 1 {name=l28 sig_type=std_logic lab=VDDL}
T {latch PMOS, 2 um2, wide so that the pair regenerates a 12 mV split within about 390 ns at ss 0 C. Shorter ones regenerate faster there, but at L 0.35 um their leakage holds both sides up at fs 70 C} 70 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 400 0 0 {name=MPXR L=0.5 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 520 370 0 1 {name=l29 sig_type=std_logic lab=VDDL}
C {lab_pin.sym} 480 400 0 0 {name=l30 sig_type=std_logic lab=OUTL}
C {lab_pin.sym} 520 430 0 1 {name=l31 sig_type=std_logic lab=OUTR}
C {lab_pin.sym} 520 400 0 1 {name=l32 sig_type=std_logic lab=VDDL}
T {as MPXL} 570 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 400 0 0 {name=MPDLS1 L=0.5 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 370 0 1 {name=l33 sig_type=std_logic lab=VDDL}
C {lab_pin.sym} 980 400 0 0 {name=l34 sig_type=std_logic lab=SAEN}
C {lab_pin.sym} 1020 430 0 1 {name=l35 sig_type=std_logic lab=PDL}
C {lab_pin.sym} 1020 400 0 1 {name=l36 sig_type=std_logic lab=VDDL}
T {set path, enabled by SAEN. Small and long: its leakage at zero gate drive must not lift a held-low DL while a write drives OUTR low at fs 70 C} 1070 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 600 0 0 {name=MPDLS2 L=0.35 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l37 sig_type=std_logic lab=PDL}
C {lab_pin.sym} -20 600 0 0 {name=l38 sig_type=std_logic lab=OUTR}
C {lab_pin.sym} 20 630 0 1 {name=l39 sig_type=std_logic lab=DL}
C {lab_pin.sym} 20 600 0 1 {name=l40 sig_type=std_logic lab=VDDL}
T {sets DL once OUTR falls, 2 um so DL rises within about 80 ns at ss 0 C} 70 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 600 0 0 {name=MPDLF1 L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 520 570 0 1 {name=l41 sig_type=std_logic lab=VDDL}
C {lab_pin.sym} 480 600 0 0 {name=l42 sig_type=std_logic lab=DLB}
C {lab_pin.sym} 520 630 0 1 {name=l43 sig_type=std_logic lab=FDL}
C {lab_pin.sym} 520 600 0 1 {name=l44 sig_type=std_logic lab=VDDL}
T {feedback pull-up, stacked to cut standby leakage} 570 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 600 0 0 {name=MPDLF2 L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 570 0 1 {name=l45 sig_type=std_logic lab=FDL}
C {lab_pin.sym} 980 600 0 0 {name=l46 sig_type=std_logic lab=DLB}
C {lab_pin.sym} 1020 630 0 1 {name=l47 sig_type=std_logic lab=DL}
C {lab_pin.sym} 1020 600 0 1 {name=l48 sig_type=std_logic lab=VDDL}
T {second of the stack} 1070 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 800 0 0 {name=MNDLF L=0.15 W=6 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 770 0 1 {name=l49 sig_type=std_logic lab=DL}
C {lab_pin.sym} -20 800 0 0 {name=l50 sig_type=std_logic lab=DLB}
C {lab_pin.sym} 20 830 0 1 {name=l51 sig_type=std_logic lab=NDL}
C {lab_pin.sym} 20 800 0 1 {name=l52 sig_type=std_logic lab=VSS}
T {feedback pull-down, 6 um because it must clear the old DL against the leakage of the set path at fs, where the lvt NMOS is weakest} 70 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 800 0 0 {name=MNDLS L=0.15 W=6 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 520 770 0 1 {name=l53 sig_type=std_logic lab=NDL}
C {lab_pin.sym} 480 800 0 0 {name=l54 sig_type=std_logic lab=OUTR}
C {lab_pin.sym} 520 830 0 1 {name=l55 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 520 800 0 1 {name=l56 sig_type=std_logic lab=VSS}
T {pull-down while OUTR is high, as MNDLF} 570 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 800 0 0 {name=MNDLE L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 770 0 1 {name=l57 sig_type=std_logic lab=NDL}
C {lab_pin.sym} 980 800 0 0 {name=l58 sig_type=std_logic lab=SAEN}
C {lab_pin.sym} 1020 830 0 1 {name=l59 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1020 800 0 1 {name=l60 sig_type=std_logic lab=VSS}
T {hold path between reads, wide against PMOS leakage at fs 70 C} 1070 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1000 0 0 {name=MPDBS1 L=0.5 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 970 0 1 {name=l61 sig_type=std_logic lab=VDDL}
C {lab_pin.sym} -20 1000 0 0 {name=l62 sig_type=std_logic lab=SAEN}
C {lab_pin.sym} 20 1030 0 1 {name=l63 sig_type=std_logic lab=PDB}
C {lab_pin.sym} 20 1000 0 1 {name=l64 sig_type=std_logic lab=VDDL}
T {as MPDLS1} 70 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 1000 0 0 {name=MPDBS2 L=0.35 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 520 970 0 1 {name=l65 sig_type=std_logic lab=PDB}
C {lab_pin.sym} 480 1000 0 0 {name=l66 sig_type=std_logic lab=OUTL}
C {lab_pin.sym} 520 1030 0 1 {name=l67 sig_type=std_logic lab=DLB}
C {lab_pin.sym} 520 1000 0 1 {name=l68 sig_type=std_logic lab=VDDL}
T {as MPDLS2} 570 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 1000 0 0 {name=MPDBF1 L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 970 0 1 {name=l69 sig_type=std_logic lab=VDDL}
C {lab_pin.sym} 980 1000 0 0 {name=l70 sig_type=std_logic lab=DL}
C {lab_pin.sym} 1020 1030 0 1 {name=l71 sig_type=std_logic lab=FDB}
C {lab_pin.sym} 1020 1000 0 1 {name=l72 sig_type=std_logic lab=VDDL}
T {as MPDLF1} 1070 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1200 0 0 {name=MPDBF2 L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 1170 0 1 {name=l73 sig_type=std_logic lab=FDB}
C {lab_pin.sym} -20 1200 0 0 {name=l74 sig_type=std_logic lab=DL}
C {lab_pin.sym} 20 1230 0 1 {name=l75 sig_type=std_logic lab=DLB}
C {lab_pin.sym} 20 1200 0 1 {name=l76 sig_type=std_logic lab=VDDL}
T {second of the stack} 70 1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 1200 0 0 {name=MNDBF L=0.15 W=6 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 520 1170 0 1 {name=l77 sig_type=std_logic lab=DLB}
C {lab_pin.sym} 480 1200 0 0 {name=l78 sig_type=std_logic lab=DL}
C {lab_pin.sym} 520 1230 0 1 {name=l79 sig_type=std_logic lab=NDB}
C {lab_pin.sym} 520 1200 0 1 {name=l80 sig_type=std_logic lab=VSS}
T {as MNDLF} 570 1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 1200 0 0 {name=MNDBS L=0.15 W=6 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 1170 0 1 {name=l81 sig_type=std_logic lab=NDB}
C {lab_pin.sym} 980 1200 0 0 {name=l82 sig_type=std_logic lab=OUTL}
C {lab_pin.sym} 1020 1230 0 1 {name=l83 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1020 1200 0 1 {name=l84 sig_type=std_logic lab=VSS}
T {as MNDLS} 1070 1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1400 0 0 {name=MNDBE L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 1370 0 1 {name=l85 sig_type=std_logic lab=NDB}
C {lab_pin.sym} -20 1400 0 0 {name=l86 sig_type=std_logic lab=SAEN}
C {lab_pin.sym} 20 1430 0 1 {name=l87 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 1400 0 1 {name=l88 sig_type=std_logic lab=VSS}
T {as MNDLE} 70 1390 0 0 0.2 0.2 {}
