v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 30 0 0 {name=p_BL lab=BL}
C {iopin.sym} -400 60 0 0 {name=p_BLB lab=BLB}
C {ipin.sym} -400 90 0 0 {name=p_WEN lab=WEN}
C {ipin.sym} -400 120 0 0 {name=p_D lab=D}
C {ipin.sym} -400 150 0 0 {name=p_DB lab=DB}
C {iopin.sym} -400 180 0 0 {name=p_VSS lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MNBLEN L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=BL}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=WEN}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=NBL}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=VSS}
T {enable, VDDH gate, on the bitline side so data edges do not couple in} 70 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 0 0 0 {name=MNBLD L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 -30 0 1 {name=l5 sig_type=std_logic lab=NBL}
C {lab_pin.sym} 480 0 0 0 {name=l6 sig_type=std_logic lab=DB}
C {lab_pin.sym} 520 30 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 520 0 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {data, pulls BL low for a 0} 570 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 0 0 0 {name=MNBLBEN L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 1 {name=l9 sig_type=std_logic lab=BLB}
C {lab_pin.sym} 980 0 0 0 {name=l10 sig_type=std_logic lab=WEN}
C {lab_pin.sym} 1020 30 0 1 {name=l11 sig_type=std_logic lab=NBLB}
C {lab_pin.sym} 1020 0 0 1 {name=l12 sig_type=std_logic lab=VSS}
T {as MNBLEN} 1070 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=MNBLBD L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l13 sig_type=std_logic lab=NBLB}
C {lab_pin.sym} -20 200 0 0 {name=l14 sig_type=std_logic lab=D}
C {lab_pin.sym} 20 230 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 200 0 1 {name=l16 sig_type=std_logic lab=VSS}
T {data, pulls BLB low for a 1} 70 190 0 0 0.2 0.2 {}
