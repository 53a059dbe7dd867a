v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 30 0 0 {name=p_BL lab=BL}
C {iopin.sym} -400 60 0 0 {name=p_BLB lab=BLB}
C {ipin.sym} -400 90 0 0 {name=p_PASS lab=PASS}
C {ipin.sym} -400 120 0 0 {name=p_HDR lab=HDR}
C {ipin.sym} -400 150 0 0 {name=p_SAE lab=SAE}
C {ipin.sym} -400 180 0 0 {name=p_SAED lab=SAED}
C {ipin.sym} -400 210 0 0 {name=p_RST lab=RST}
C {opin.sym} -400 240 0 0 {name=p_DL lab=DL}
C {opin.sym} -400 270 0 0 {name=p_DLB lab=DLB}
C {iopin.sym} -400 390 0 0 {name=p_SL lab=SL}
C {iopin.sym} -400 420 0 0 {name=p_SR lab=SR}
C {iopin.sym} -400 300 0 0 {name=p_VDDL lab=VDDL}
C {iopin.sym} -400 330 0 0 {name=p_VDDH lab=VDDH}
C {iopin.sym} -400 360 0 0 {name=p_VSS lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MNPL L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=SL}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=PASS}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=BL}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=VSS}
T {samples BL onto SL until the latch fires. Its VDDH gate passes VDDL with about 0.5 V of drive at ss 0 C, and minimum width keeps its channel charge off SL when it opens} 70 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 0 0 0 {name=MNPR L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 -30 0 1 {name=l5 sig_type=std_logic lab=SR}
C {lab_pin.sym} 480 0 0 0 {name=l6 sig_type=std_logic lab=PASS}
C {lab_pin.sym} 520 30 0 1 {name=l7 sig_type=std_logic lab=BLB}
C {lab_pin.sym} 520 0 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {as MNPL} 570 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 0 0 0 {name=MNRL L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 1 {name=l9 sig_type=std_logic lab=SL}
C {lab_pin.sym} 980 0 0 0 {name=l10 sig_type=std_logic lab=RST}
C {lab_pin.sym} 1020 30 0 1 {name=l11 sig_type=std_logic lab=VDDL}
C {lab_pin.sym} 1020 0 0 1 {name=l12 sig_type=std_logic lab=VSS}
T {returns SL to VDDL after every read, from VDDH or VSS within a few ns, so that no decision carries over} 1070 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=MNRR L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l13 sig_type=std_logic lab=SR}
C {lab_pin.sym} -20 200 0 0 {name=l14 sig_type=std_logic lab=RST}
C {lab_pin.sym} 20 230 0 1 {name=l15 sig_type=std_logic lab=VDDL}
C {lab_pin.sym} 20 200 0 1 {name=l16 sig_type=std_logic lab=VSS}
T {as MNRL} 70 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 200 0 0 {name=MPXL L=0.3 W=3 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 170 0 1 {name=l17 sig_type=std_logic lab=TOP}
C {lab_pin.sym} 480 200 0 0 {name=l18 sig_type=std_logic lab=SR}
C {lab_pin.sym} 520 230 0 1 {name=l19 sig_type=std_logic lab=SL}
C {lab_pin.sym} 520 200 0 1 {name=l20 sig_type=std_logic lab=VDDH}
T {regenerating pair in the VDDH well. It acts first, with 1.1 V of gate drive at ss 0 C, so its matching sets most of the offset. 0.9 um2 each, since every fF on SL is charged from VDDH in every read} 570 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 200 0 0 {name=MPXR L=0.3 W=3 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 170 0 1 {name=l21 sig_type=std_logic lab=TOP}
C {lab_pin.sym} 980 200 0 0 {name=l22 sig_type=std_logic lab=SL}
C {lab_pin.sym} 1020 230 0 1 {name=l23 sig_type=std_logic lab=SR}
C {lab_pin.sym} 1020 200 0 1 {name=l24 sig_type=std_logic lab=VDDH}
T {as MPXL} 1070 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 400 0 0 {name=MNXL L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l25 sig_type=std_logic lab=SL}
C {lab_pin.sym} -20 400 0 0 {name=l26 sig_type=std_logic lab=SR}
C {lab_pin.sym} 20 430 0 1 {name=l27 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 20 400 0 1 {name=l28 sig_type=std_logic lab=VSS}
T {pulls the losing node to VSS. Small and long, so that it acts after the PMOS pair and adds little offset} 70 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 400 0 0 {name=MNXR L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 520 370 0 1 {name=l29 sig_type=std_logic lab=SR}
C {lab_pin.sym} 480 400 0 0 {name=l30 sig_type=std_logic lab=SL}
C {lab_pin.sym} 520 430 0 1 {name=l31 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 520 400 0 1 {name=l32 sig_type=std_logic lab=VSS}
T {as MNXL} 570 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 400 0 0 {name=MPH L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 370 0 1 {name=l33 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 980 400 0 0 {name=l34 sig_type=std_logic lab=HDR}
C {lab_pin.sym} 1020 430 0 1 {name=l35 sig_type=std_logic lab=TOP}
C {lab_pin.sym} 1020 400 0 1 {name=l36 sig_type=std_logic lab=VDDH}
T {header, off between reads while SL and SR sit at VDDL. 1 um, since HDR swings at VDDH in every read} 1070 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=MNT L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l37 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} -20 600 0 0 {name=l38 sig_type=std_logic lab=SAE}
C {lab_pin.sym} 20 630 0 1 {name=l39 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 600 0 1 {name=l40 sig_type=std_logic lab=VSS}
T {tail, on with the header, minimum beside the small latch NMOS} 70 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 600 0 0 {name=MNUL L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 570 0 1 {name=l41 sig_type=std_logic lab=VDDL}
C {lab_pin.sym} 480 600 0 0 {name=l42 sig_type=std_logic lab=SL}
C {lab_pin.sym} 520 630 0 1 {name=l43 sig_type=std_logic lab=UL}
C {lab_pin.sym} 520 600 0 1 {name=l44 sig_type=std_logic lab=VSS}
T {sets DL when SL wins, a follower from VDDL with a VDDH gate, so DL rises within a few ns at ss 0 C} 570 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 600 0 0 {name=MNEUL L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 570 0 1 {name=l45 sig_type=std_logic lab=UL}
C {lab_pin.sym} 980 600 0 0 {name=l46 sig_type=std_logic lab=SAED}
C {lab_pin.sym} 1020 630 0 1 {name=l47 sig_type=std_logic lab=DL}
C {lab_pin.sym} 1020 600 0 1 {name=l48 sig_type=std_logic lab=VSS}
T {enables the set once the latch has resolved} 1070 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 800 0 0 {name=MNDL L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 770 0 1 {name=l49 sig_type=std_logic lab=NDL}
C {lab_pin.sym} -20 800 0 0 {name=l50 sig_type=std_logic lab=SR}
C {lab_pin.sym} 20 830 0 1 {name=l51 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 800 0 1 {name=l52 sig_type=std_logic lab=VSS}
T {clears DL when SR wins. It sits next to VSS, so its source and drain stay at VSS whatever the held word and both sense nodes see the same load} 70 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 800 0 0 {name=MNEL L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 770 0 1 {name=l53 sig_type=std_logic lab=DL}
C {lab_pin.sym} 480 800 0 0 {name=l54 sig_type=std_logic lab=SAED}
C {lab_pin.sym} 520 830 0 1 {name=l55 sig_type=std_logic lab=NDL}
C {lab_pin.sym} 520 800 0 1 {name=l56 sig_type=std_logic lab=VSS}
T {enables the clear with the set} 570 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 800 0 0 {name=MNUB L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 770 0 1 {name=l57 sig_type=std_logic lab=VDDL}
C {lab_pin.sym} 980 800 0 0 {name=l58 sig_type=std_logic lab=SR}
C {lab_pin.sym} 1020 830 0 1 {name=l59 sig_type=std_logic lab=UB}
C {lab_pin.sym} 1020 800 0 1 {name=l60 sig_type=std_logic lab=VSS}
T {as MNUL, sets DLB when SR wins} 1070 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1000 0 0 {name=MNEUB L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 970 0 1 {name=l61 sig_type=std_logic lab=UB}
C {lab_pin.sym} -20 1000 0 0 {name=l62 sig_type=std_logic lab=SAED}
C {lab_pin.sym} 20 1030 0 1 {name=l63 sig_type=std_logic lab=DLB}
C {lab_pin.sym} 20 1000 0 1 {name=l64 sig_type=std_logic lab=VSS}
T {as MNEUL} 70 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 1000 0 0 {name=MNDB L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 970 0 1 {name=l65 sig_type=std_logic lab=NDB}
C {lab_pin.sym} 480 1000 0 0 {name=l66 sig_type=std_logic lab=SL}
C {lab_pin.sym} 520 1030 0 1 {name=l67 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 520 1000 0 1 {name=l68 sig_type=std_logic lab=VSS}
T {as MNDL, clears DLB when SL wins} 570 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1000 0 0 {name=MNEB L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 970 0 1 {name=l69 sig_type=std_logic lab=DLB}
C {lab_pin.sym} 980 1000 0 0 {name=l70 sig_type=std_logic lab=SAED}
C {lab_pin.sym} 1020 1030 0 1 {name=l71 sig_type=std_logic lab=NDB}
C {lab_pin.sym} 1020 1000 0 1 {name=l72 sig_type=std_logic lab=VSS}
T {as MNEL} 1070 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1200 0 0 {name=MPKL L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1170 0 1 {name=l73 sig_type=std_logic lab=VDDL}
C {lab_pin.sym} -20 1200 0 0 {name=l74 sig_type=std_logic lab=DLB}
C {lab_pin.sym} 20 1230 0 1 {name=l75 sig_type=std_logic lab=DL}
C {lab_pin.sym} 20 1200 0 1 {name=l76 sig_type=std_logic lab=VDDL}
T {keeper, minimum regular threshold. A longer or high-threshold PMOS conducts less than the lvt NMOS keeper leaks at sf 0 C, and this one still conducts 800 times that leakage} 70 1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 1200 0 0 {name=MNKL L=0.3 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 520 1170 0 1 {name=l77 sig_type=std_logic lab=DL}
C {lab_pin.sym} 480 1200 0 0 {name=l78 sig_type=std_logic lab=DLB}
C {lab_pin.sym} 520 1230 0 1 {name=l79 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 520 1200 0 1 {name=l80 sig_type=std_logic lab=VSS}
T {keeper, low threshold and 0.3 um long, so that it conducts about 80 times the off PMOS keeper's leakage at fs 70 C, where a minimum regular device matched it. 0.3 um leaks less and conducts more than 0.15 um in this kit} 570 1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 1200 0 0 {name=MPKB L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 1170 0 1 {name=l81 sig_type=std_logic lab=VDDL}
C {lab_pin.sym} 980 1200 0 0 {name=l82 sig_type=std_logic lab=DL}
C {lab_pin.sym} 1020 1230 0 1 {name=l83 sig_type=std_logic lab=DLB}
C {lab_pin.sym} 1020 1200 0 1 {name=l84 sig_type=std_logic lab=VDDL}
T {as MPKL} 1070 1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1400 0 0 {name=MNKB L=0.3 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 1370 0 1 {name=l85 sig_type=std_logic lab=DLB}
C {lab_pin.sym} -20 1400 0 0 {name=l86 sig_type=std_logic lab=DL}
C {lab_pin.sym} 20 1430 0 1 {name=l87 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 1400 0 1 {name=l88 sig_type=std_logic lab=VSS}
T {as MNKL} 70 1390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 1400 0 0 {name=MPCI L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 1370 0 1 {name=l89 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 480 1400 0 0 {name=l90 sig_type=std_logic lab=SAED}
C {lab_pin.sym} 520 1430 0 1 {name=l91 sig_type=std_logic lab=SAEDB}
C {lab_pin.sym} 520 1400 0 1 {name=l92 sig_type=std_logic lab=VDDH}
T {inverts SAED for the dummies. Minimum, since its input and output swing VDDH in every read} 570 1390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1400 0 0 {name=MNCI L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 1370 0 1 {name=l93 sig_type=std_logic lab=SAEDB}
C {lab_pin.sym} 980 1400 0 0 {name=l94 sig_type=std_logic lab=SAED}
C {lab_pin.sym} 1020 1430 0 1 {name=l95 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1020 1400 0 1 {name=l96 sig_type=std_logic lab=VSS}
T {as MPCI} 1070 1390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1600 0 0 {name=MNCL L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1570 0 1 {name=l97 sig_type=std_logic lab=DL}
C {lab_pin.sym} -20 1600 0 0 {name=l98 sig_type=std_logic lab=SAEDB}
C {lab_pin.sym} 20 1630 0 1 {name=l99 sig_type=std_logic lab=DL}
C {lab_pin.sym} 20 1600 0 1 {name=l100 sig_type=std_logic lab=VSS}
T {dummy, source and drain on DL. It takes back the charge that MNEUL and MNEL put on DL when SAED falls, so half their joint width} 70 1590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 1600 0 0 {name=MNCB L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 1570 0 1 {name=l101 sig_type=std_logic lab=DLB}
C {lab_pin.sym} 480 1600 0 0 {name=l102 sig_type=std_logic lab=SAEDB}
C {lab_pin.sym} 520 1630 0 1 {name=l103 sig_type=std_logic lab=DLB}
C {lab_pin.sym} 520 1600 0 1 {name=l104 sig_type=std_logic lab=VSS}
T {as MNCL, on DLB} 570 1590 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 1600 0 0 {name=CL model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
C {lab_pin.sym} 1000 1570 0 1 {name=l105 sig_type=std_logic lab=DL}
C {lab_pin.sym} 1000 1630 0 1 {name=l106 sig_type=std_logic lab=VSS}
T {about 34 fF. The dummy acts about 0.1 ns after the enables have let go of DL, and this holds the dip meanwhile under 25 mV} 1070 1590 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1800 0 0 {name=CB model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 1770 0 1 {name=l107 sig_type=std_logic lab=DLB}
C {lab_pin.sym} 0 1830 0 1 {name=l108 sig_type=std_logic lab=VSS}
T {as CL, on DLB} 70 1790 0 0 0.2 0.2 {}
