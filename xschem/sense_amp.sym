v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -70 60 -70 {}
L 4 -60 70 60 70 {}
L 4 -60 -70 -60 70 {}
L 4 60 -70 60 70 {}
L 4 -80 -50 -60 -50 {}
L 4 -80 -30 -60 -30 {}
L 4 60 -50 80 -50 {}
L 4 60 -30 80 -30 {}
L 4 60 -10 80 -10 {}
L 4 60 10 80 10 {}
L 4 60 30 80 30 {}
L 4 60 50 80 50 {}
B 5 77.5 -52.5 82.5 -47.5 {name=BL dir=inout}
B 5 77.5 -32.5 82.5 -27.5 {name=BLB dir=inout}
B 5 -82.5 -52.5 -77.5 -47.5 {name=SAE dir=in}
B 5 -82.5 -32.5 -77.5 -27.5 {name=SAEN dir=in}
B 5 77.5 -12.5 82.5 -7.5 {name=DL dir=out}
B 5 77.5 7.5 82.5 12.5 {name=DLB dir=out}
B 5 77.5 27.5 82.5 32.5 {name=VDDL dir=inout}
B 5 77.5 47.5 82.5 52.5 {name=VSS dir=inout}
T {@symname} -30 -85 0 0 0.2 0.2 {}
T {@name} -30 75 0 0 0.2 0.2 {}
T {SAE} -55 -55 0 0 0.15 0.15 {}
T {SAEN} -55 -35 0 0 0.15 0.15 {}
T {BL} 55 -55 0 1 0.15 0.15 {}
T {BLB} 55 -35 0 1 0.15 0.15 {}
T {DL} 55 -15 0 1 0.15 0.15 {}
T {DLB} 55 5 0 1 0.15 0.15 {}
T {VDDL} 55 25 0 1 0.15 0.15 {}
T {VSS} 55 45 0 1 0.15 0.15 {}
