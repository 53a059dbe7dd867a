v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 30 0 0 {name=p_VB lab=VB}
C {iopin.sym} -300 60 0 0 {name=p_VDDL lab=VDDL}
C {iopin.sym} -300 90 0 0 {name=p_VSS lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 150 0 0 {name=MGN L=0.15 W=40 nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 120 0 1 {name=l1 sig_type=std_logic lab=VB}
C {lab_pin.sym} -20 150 0 0 {name=l2 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 180 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 150 0 1 {name=l4 sig_type=std_logic lab=VB}
T {wide, so its channel current outweighs the array junctions and pulls VB down at sf} 70 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=MGP L=0.35 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l5 sig_type=std_logic lab=VDDL}
C {lab_pin.sym} -20 0 0 0 {name=l6 sig_type=std_logic lab=VDDL}
C {lab_pin.sym} 20 30 0 1 {name=l7 sig_type=std_logic lab=VB}
C {lab_pin.sym} 20 0 0 1 {name=l8 sig_type=std_logic lab=VB}
T {lvt leaks about 40 times the lvt NMOS per um, so 1 um balances 40 um near VDDL/2 at tt} 70 -10 0 0 0.2 0.2 {}
