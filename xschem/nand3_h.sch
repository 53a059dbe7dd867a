v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 30 0 0 {name=p_A lab=A}
C {ipin.sym} -300 60 0 0 {name=p_B lab=B}
C {ipin.sym} -300 90 0 0 {name=p_C lab=C}
C {opin.sym} -300 120 0 0 {name=p_Y lab=Y}
C {iopin.sym} -300 150 0 0 {name=p_VDDH lab=VDDH}
C {iopin.sym} -300 180 0 0 {name=p_VSS lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MPA L=0.25 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=A}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=Y}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=VDDH}
T {pull-up, minimum width to keep the WLEN load small} 70 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=MPB L=0.25 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l5 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 380 0 0 0 {name=l6 sig_type=std_logic lab=B}
C {lab_pin.sym} 420 30 0 1 {name=l7 sig_type=std_logic lab=Y}
C {lab_pin.sym} 420 0 0 1 {name=l8 sig_type=std_logic lab=VDDH}
T {pull-up, as MPA} 470 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 0 0 0 {name=MPC L=0.25 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l9 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 780 0 0 0 {name=l10 sig_type=std_logic lab=C}
C {lab_pin.sym} 820 30 0 1 {name=l11 sig_type=std_logic lab=Y}
C {lab_pin.sym} 820 0 0 1 {name=l12 sig_type=std_logic lab=VDDH}
T {pull-up, as MPA} 870 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=MNA L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l13 sig_type=std_logic lab=Y}
C {lab_pin.sym} 1180 0 0 0 {name=l14 sig_type=std_logic lab=A}
C {lab_pin.sym} 1220 30 0 1 {name=l15 sig_type=std_logic lab=NS1}
C {lab_pin.sym} 1220 0 0 1 {name=l16 sig_type=std_logic lab=VSS}
T {series pull-down, minimum width} 1270 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=MNB L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l17 sig_type=std_logic lab=NS1}
C {lab_pin.sym} -20 200 0 0 {name=l18 sig_type=std_logic lab=B}
C {lab_pin.sym} 20 230 0 1 {name=l19 sig_type=std_logic lab=NS2}
C {lab_pin.sym} 20 200 0 1 {name=l20 sig_type=std_logic lab=VSS}
T {series pull-down, as MNA} 70 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 200 0 0 {name=MNC L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 170 0 1 {name=l21 sig_type=std_logic lab=NS2}
C {lab_pin.sym} 380 200 0 0 {name=l22 sig_type=std_logic lab=C}
C {lab_pin.sym} 420 230 0 1 {name=l23 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 200 0 1 {name=l24 sig_type=std_logic lab=VSS}
T {series pull-down, as MNA} 470 190 0 0 0.2 0.2 {}
