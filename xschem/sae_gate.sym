v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -60 60 -60 {}
L 4 -60 60 60 60 {}
L 4 -60 -60 -60 60 {}
L 4 60 -60 60 60 {}
L 4 -80 -40 -60 -40 {}
L 4 -80 -20 -60 -20 {}
L 4 60 -40 80 -40 {}
L 4 60 -20 80 -20 {}
L 4 60 0 80 0 {}
L 4 60 20 80 20 {}
L 4 60 40 80 40 {}
L 4 -80 0 -60 0 {}
L 4 -80 20 -60 20 {}
L 4 -80 40 -60 40 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=RBL dir=in}
B 5 -82.5 -22.5 -77.5 -17.5 {name=RDEN dir=in}
B 5 77.5 -42.5 82.5 -37.5 {name=PASS dir=out}
B 5 77.5 -22.5 82.5 -17.5 {name=HDR dir=out}
B 5 77.5 -2.5 82.5 2.5 {name=SAE dir=out}
B 5 77.5 17.5 82.5 22.5 {name=SAED dir=out}
B 5 77.5 37.5 82.5 42.5 {name=RST dir=out}
B 5 -82.5 -2.5 -77.5 2.5 {name=VDDL dir=inout}
B 5 -82.5 17.5 -77.5 22.5 {name=VDDH dir=inout}
B 5 -82.5 37.5 -77.5 42.5 {name=VSS dir=inout}
T {@symname} -30 -75 0 0 0.2 0.2 {}
T {@name} -30 65 0 0 0.2 0.2 {}
T {RBL} -55 -45 0 0 0.15 0.15 {}
T {RDEN} -55 -25 0 0 0.15 0.15 {}
T {PASS} 55 -45 0 1 0.15 0.15 {}
T {HDR} 55 -25 0 1 0.15 0.15 {}
T {SAE} 55 -5 0 1 0.15 0.15 {}
T {SAED} 55 15 0 1 0.15 0.15 {}
T {RST} 55 35 0 1 0.15 0.15 {}
T {VDDL} -55 -5 0 0 0.15 0.15 {}
T {VDDH} -55 15 0 0 0.15 0.15 {}
T {VSS} -55 35 0 0 0.15 0.15 {}
