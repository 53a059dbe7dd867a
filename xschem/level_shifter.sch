v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 30 0 0 {name=p_A lab=A}
C {ipin.sym} -400 60 0 0 {name=p_AB lab=AB}
C {opin.sym} -400 90 0 0 {name=p_Y lab=Y}
C {iopin.sym} -400 210 0 0 {name=p_PULL lab=PULL}
C {iopin.sym} -400 240 0 0 {name=p_LEVEL lab=LEVEL}
C {iopin.sym} -400 120 0 0 {name=p_VDDL lab=VDDL}
C {iopin.sym} -400 150 0 0 {name=p_VDDH lab=VDDH}
C {iopin.sym} -400 180 0 0 {name=p_VSS lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=MNA L=0.15 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=PULL}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=A}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=VSS}
T {input, its current sets the LEVEL pull-up, 4 um for the rise within about 150 ns at ss 0 C on a 0.5 V gate, narrower costs time and wider costs read energy} 70 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 0 0 0 {name=MNAB L=0.15 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 520 -30 0 1 {name=l5 sig_type=std_logic lab=LEVEL}
C {lab_pin.sym} 480 0 0 0 {name=l6 sig_type=std_logic lab=AB}
C {lab_pin.sym} 520 30 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 520 0 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {input, pulls LEVEL against the diode only, as MNA} 570 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 0 0 0 {name=MPREF L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 1 {name=l9 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 980 0 0 0 {name=l10 sig_type=std_logic lab=MIRROR}
C {lab_pin.sym} 1020 30 0 1 {name=l11 sig_type=std_logic lab=REF}
C {lab_pin.sym} 1020 0 0 1 {name=l12 sig_type=std_logic lab=VDDH}
T {mirror feedback to PULL, half the diode} 1070 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 200 0 0 {name=MPCUT L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l13 sig_type=std_logic lab=REF}
C {lab_pin.sym} -20 200 0 0 {name=l14 sig_type=std_logic lab=LEVEL}
C {lab_pin.sym} 20 230 0 1 {name=l15 sig_type=std_logic lab=PULL}
C {lab_pin.sym} 20 200 0 1 {name=l16 sig_type=std_logic lab=VDDH}
T {stacks MPREF off while LEVEL is high, as MPREF} 70 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 200 0 0 {name=MPDIODE L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 170 0 1 {name=l17 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 480 200 0 0 {name=l18 sig_type=std_logic lab=MIRROR}
C {lab_pin.sym} 520 230 0 1 {name=l19 sig_type=std_logic lab=MIRROR}
C {lab_pin.sym} 520 200 0 1 {name=l20 sig_type=std_logic lab=VDDH}
T {diode, the LEVEL pull-up never exceeds what MNAB sinks} 570 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 200 0 0 {name=MPOUT L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 170 0 1 {name=l21 sig_type=std_logic lab=MIRROR}
C {lab_pin.sym} 980 200 0 0 {name=l22 sig_type=std_logic lab=PULL}
C {lab_pin.sym} 1020 230 0 1 {name=l23 sig_type=std_logic lab=LEVEL}
C {lab_pin.sym} 1020 200 0 1 {name=l24 sig_type=std_logic lab=VDDH}
T {cuts the diode path once PULL rises; minimum, since the diode sets the current and a wider device only loads PULL and LEVEL (read energy)} 1070 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 400 0 0 {name=MPINV1 L=1 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l25 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} -20 400 0 0 {name=l26 sig_type=std_logic lab=LEVEL}
C {lab_pin.sym} 20 430 0 1 {name=l27 sig_type=std_logic lab=LEVELB}
C {lab_pin.sym} 20 400 0 1 {name=l28 sig_type=std_logic lab=VDDH}
T {high threshold and long, so a LEVEL held a diode drop below VDDH draws no current} 70 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 400 0 0 {name=MNINV1 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 370 0 1 {name=l29 sig_type=std_logic lab=LEVELB}
C {lab_pin.sym} 480 400 0 0 {name=l30 sig_type=std_logic lab=LEVEL}
C {lab_pin.sym} 520 430 0 1 {name=l31 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 520 400 0 1 {name=l32 sig_type=std_logic lab=VSS}
T {minimum} 570 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1000 400 0 0 {name=MPINV2 L=0.15 W=1.26 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 1020 370 0 1 {name=l33 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 980 400 0 0 {name=l34 sig_type=std_logic lab=LEVELB}
C {lab_pin.sym} 1020 430 0 1 {name=l35 sig_type=std_logic lab=Y}
C {lab_pin.sym} 1020 400 0 1 {name=l36 sig_type=std_logic lab=VDDH}
T {high threshold, since with Q at 0 it holds VDDH off and took nine tenths of the shifter's standby current as a regular device (make shifter-idle); drives one dfxtp_1 D pin and 10 fF} 1070 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=MNINV2 L=0.15 W=0.64 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l37 sig_type=std_logic lab=Y}
C {lab_pin.sym} -20 600 0 0 {name=l38 sig_type=std_logic lab=LEVELB}
C {lab_pin.sym} 20 630 0 1 {name=l39 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 600 0 1 {name=l40 sig_type=std_logic lab=VSS}
T {output buffer} 70 590 0 0 0.2 0.2 {}
