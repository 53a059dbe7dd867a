v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 30 0 0 {name=p_RWL lab=RWL}
C {iopin.sym} -400 60 0 0 {name=p_VSS lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=MNL L=0.15 W=11.76 nf=28 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=RWL}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=VSS}
T {gates of the 28 pass gates that a wordline carries beyond the replica's 4, 0.42 by 0.15 um a finger} 70 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 0 0 0 {name=C1 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {lab_pin.sym} 500 -30 0 1 {name=l5 sig_type=std_logic lab=RWL}
C {lab_pin.sym} 500 30 0 1 {name=l6 sig_type=std_logic lab=VSS}
T {about 19 fF, the wire that an extracted wordline has beyond RWL (22.5 fF against 3.8 fF)} 570 -10 0 0 0.2 0.2 {}
