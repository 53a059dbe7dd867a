v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -80 60 -80 {}
L 4 -60 80 60 80 {}
L 4 -60 -80 -60 80 {}
L 4 60 -80 60 80 {}
L 4 60 -60 80 -60 {}
L 4 60 -40 80 -40 {}
L 4 -80 -60 -60 -60 {}
L 4 -80 -40 -60 -40 {}
L 4 -80 -20 -60 -20 {}
L 4 -80 0 -60 0 {}
L 4 -80 20 -60 20 {}
L 4 -80 40 -60 40 {}
L 4 -80 60 -60 60 {}
L 4 60 -20 80 -20 {}
L 4 60 0 80 0 {}
L 4 60 20 80 20 {}
L 4 60 40 80 40 {}
L 4 60 60 80 60 {}
B 5 77.5 -62.5 82.5 -57.5 {name=BL dir=inout}
B 5 77.5 -42.5 82.5 -37.5 {name=BLB dir=inout}
B 5 -82.5 -62.5 -77.5 -57.5 {name=PASS dir=in}
B 5 -82.5 -42.5 -77.5 -37.5 {name=HDR dir=in}
B 5 -82.5 -22.5 -77.5 -17.5 {name=SAE dir=in}
B 5 -82.5 -2.5 -77.5 2.5 {name=SAED dir=in}
B 5 -82.5 17.5 -77.5 22.5 {name=RST dir=in}
B 5 77.5 -22.5 82.5 -17.5 {name=DL dir=out}
B 5 77.5 -2.5 82.5 2.5 {name=DLB dir=out}
B 5 -82.5 37.5 -77.5 42.5 {name=SL dir=inout}
B 5 -82.5 57.5 -77.5 62.5 {name=SR dir=inout}
B 5 77.5 17.5 82.5 22.5 {name=VDDL dir=inout}
B 5 77.5 37.5 82.5 42.5 {name=VDDH dir=inout}
B 5 77.5 57.5 82.5 62.5 {name=VSS dir=inout}
T {@symname} -30 -95 0 0 0.2 0.2 {}
T {@name} -30 85 0 0 0.2 0.2 {}
T {BL} 55 -65 0 1 0.15 0.15 {}
T {BLB} 55 -45 0 1 0.15 0.15 {}
T {PASS} -55 -65 0 0 0.15 0.15 {}
T {HDR} -55 -45 0 0 0.15 0.15 {}
T {SAE} -55 -25 0 0 0.15 0.15 {}
T {SAED} -55 -5 0 0 0.15 0.15 {}
T {RST} -55 15 0 0 0.15 0.15 {}
T {SL} -55 35 0 0 0.15 0.15 {}
T {SR} -55 55 0 0 0.15 0.15 {}
T {DL} 55 -25 0 1 0.15 0.15 {}
T {DLB} 55 -5 0 1 0.15 0.15 {}
T {VDDL} 55 15 0 1 0.15 0.15 {}
T {VDDH} 55 35 0 1 0.15 0.15 {}
T {VSS} 55 55 0 1 0.15 0.15 {}
