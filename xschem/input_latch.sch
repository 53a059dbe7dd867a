v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 30 0 0 {name=p_D lab=D}
C {ipin.sym} -300 60 0 0 {name=p_LOPEN lab=LOPEN}
C {opin.sym} -300 90 0 0 {name=p_Q lab=Q}
C {opin.sym} -300 120 0 0 {name=p_QB lab=QB}
C {iopin.sym} -300 150 0 0 {name=p_VDDH lab=VDDH}
C {iopin.sym} -300 180 0 0 {name=p_VSS lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MPI L=0.25 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=D}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=DB}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=VDDH}
T {input buffer, as inv_h} 70 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=MNI L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l5 sig_type=std_logic lab=DB}
C {lab_pin.sym} 380 0 0 0 {name=l6 sig_type=std_logic lab=D}
C {lab_pin.sym} 420 30 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 0 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {input buffer, as inv_h} 470 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 0 0 0 {name=MPC L=0.25 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l9 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 780 0 0 0 {name=l10 sig_type=std_logic lab=LOPEN}
C {lab_pin.sym} 820 30 0 1 {name=l11 sig_type=std_logic lab=LOPENB}
C {lab_pin.sym} 820 0 0 1 {name=l12 sig_type=std_logic lab=VDDH}
T {local LOPEN inverter, minimum to keep the clock load small} 870 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=MNC L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l13 sig_type=std_logic lab=LOPENB}
C {lab_pin.sym} 1180 0 0 0 {name=l14 sig_type=std_logic lab=LOPEN}
C {lab_pin.sym} 1220 30 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 0 0 1 {name=l16 sig_type=std_logic lab=VSS}
T {local LOPEN inverter, minimum width} 1270 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=MNT L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l17 sig_type=std_logic lab=DB}
C {lab_pin.sym} -20 200 0 0 {name=l18 sig_type=std_logic lab=LOPEN}
C {lab_pin.sym} 20 230 0 1 {name=l19 sig_type=std_logic lab=S}
C {lab_pin.sym} 20 200 0 1 {name=l20 sig_type=std_logic lab=VSS}
T {transmission gate, minimum, overrides the keeper} 70 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 200 0 0 {name=MPT L=0.25 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 170 0 1 {name=l21 sig_type=std_logic lab=S}
C {lab_pin.sym} 380 200 0 0 {name=l22 sig_type=std_logic lab=LOPENB}
C {lab_pin.sym} 420 230 0 1 {name=l23 sig_type=std_logic lab=DB}
C {lab_pin.sym} 420 200 0 1 {name=l24 sig_type=std_logic lab=VDDH}
T {transmission gate, minimum} 470 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 200 0 0 {name=MPF L=0.25 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 170 0 1 {name=l25 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 780 200 0 0 {name=l26 sig_type=std_logic lab=S}
C {lab_pin.sym} 820 230 0 1 {name=l27 sig_type=std_logic lab=Q}
C {lab_pin.sym} 820 200 0 1 {name=l28 sig_type=std_logic lab=VDDH}
T {forward inverter, as inv_h} 870 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 200 0 0 {name=MNF L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 170 0 1 {name=l29 sig_type=std_logic lab=Q}
C {lab_pin.sym} 1180 200 0 0 {name=l30 sig_type=std_logic lab=S}
C {lab_pin.sym} 1220 230 0 1 {name=l31 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 200 0 1 {name=l32 sig_type=std_logic lab=VSS}
T {forward inverter, as inv_h} 1270 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 400 0 0 {name=MPK L=0.25 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l33 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} -20 400 0 0 {name=l34 sig_type=std_logic lab=Q}
C {lab_pin.sym} 20 430 0 1 {name=l35 sig_type=std_logic lab=PK}
C {lab_pin.sym} 20 400 0 1 {name=l36 sig_type=std_logic lab=VDDH}
T {keeper, minimum} 70 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 400 0 0 {name=MPKC L=0.25 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 370 0 1 {name=l37 sig_type=std_logic lab=PK}
C {lab_pin.sym} 380 400 0 0 {name=l38 sig_type=std_logic lab=LOPEN}
C {lab_pin.sym} 420 430 0 1 {name=l39 sig_type=std_logic lab=S}
C {lab_pin.sym} 420 400 0 1 {name=l40 sig_type=std_logic lab=VDDH}
T {keeper switch, off while the latch is open so nothing fights the gate} 470 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 400 0 0 {name=MNKC L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 370 0 1 {name=l41 sig_type=std_logic lab=S}
C {lab_pin.sym} 780 400 0 0 {name=l42 sig_type=std_logic lab=LOPENB}
C {lab_pin.sym} 820 430 0 1 {name=l43 sig_type=std_logic lab=NK}
C {lab_pin.sym} 820 400 0 1 {name=l44 sig_type=std_logic lab=VSS}
T {keeper switch, as MPKC} 870 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 400 0 0 {name=MNK L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 370 0 1 {name=l45 sig_type=std_logic lab=NK}
C {lab_pin.sym} 1180 400 0 0 {name=l46 sig_type=std_logic lab=Q}
C {lab_pin.sym} 1220 430 0 1 {name=l47 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 400 0 1 {name=l48 sig_type=std_logic lab=VSS}
T {keeper, minimum} 1270 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 600 0 0 {name=MPQ L=0.25 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l49 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} -20 600 0 0 {name=l50 sig_type=std_logic lab=Q}
C {lab_pin.sym} 20 630 0 1 {name=l51 sig_type=std_logic lab=QB}
C {lab_pin.sym} 20 600 0 1 {name=l52 sig_type=std_logic lab=VDDH}
T {QB output, as inv_h} 70 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 600 0 0 {name=MNQ L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 570 0 1 {name=l53 sig_type=std_logic lab=QB}
C {lab_pin.sym} 380 600 0 0 {name=l54 sig_type=std_logic lab=Q}
C {lab_pin.sym} 420 630 0 1 {name=l55 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 600 0 1 {name=l56 sig_type=std_logic lab=VSS}
T {QB output, as inv_h} 470 590 0 0 0.2 0.2 {}
