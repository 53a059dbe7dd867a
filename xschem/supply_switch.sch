v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 30 0 0 {name=p_VDDA lab=VDDA}
C {iopin.sym} -400 60 0 0 {name=p_VDDL lab=VDDL}
C {iopin.sym} -400 90 0 0 {name=p_VRET lab=VRET}
C {ipin.sym} -400 120 0 0 {name=p_ACTIVE lab=ACTIVE}
C {ipin.sym} -400 150 0 0 {name=p_RETAIN lab=RETAIN}
C {iopin.sym} -400 180 0 0 {name=p_VSS lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MACTIVE L=0.15 W=40 nf=20 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=VDDL}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=ACTIVE}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=VSS}
T {array supply in active mode; 40 um in 20 fingers, since 8 um dropped VDDA 1.55 mV at fs 70 C (about 9 uA idle at 0.5 V, VDDH 1.62 V on the gate) and 1.04 mV at ff 70 C in the drowsy bench, and five times as wide keeps the drop near 0.3 mV} 70 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 0 0 0 {name=MRETAIN L=0.15 W=4 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 -30 0 1 {name=l5 sig_type=std_logic lab=VRET}
C {lab_pin.sym} 480 0 0 0 {name=l6 sig_type=std_logic lab=RETAIN}
C {lab_pin.sym} 520 30 0 1 {name=l7 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 520 0 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {array supply in drowsy mode, which carries only the array's leakage at 0.4 V, about 5 uA at fs 70 C (make drowsy-options); 4 um keeps VDDA 1.6 mV under VRET there and under 0.7 mV at the other corners (drowsy entry bench), where the cells hold 389 mV of split at 0.4 V} 570 -10 0 0 0.2 0.2 {}
