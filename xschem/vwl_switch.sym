v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -50 60 -50 {}
L 4 -60 50 60 50 {}
L 4 -60 -50 -60 50 {}
L 4 60 -50 60 50 {}
L 4 -80 -30 -60 -30 {}
L 4 60 -30 80 -30 {}
L 4 60 -10 80 -10 {}
L 4 60 10 80 10 {}
L 4 60 30 80 30 {}
B 5 -82.5 -32.5 -77.5 -27.5 {name=WRITE dir=in}
B 5 77.5 -32.5 82.5 -27.5 {name=VWL dir=out}
B 5 77.5 -12.5 82.5 -7.5 {name=VDDL dir=inout}
B 5 77.5 7.5 82.5 12.5 {name=VDDH dir=inout}
B 5 77.5 27.5 82.5 32.5 {name=VSS dir=inout}
T {@symname} -30 -65 0 0 0.2 0.2 {}
T {@name} -30 55 0 0 0.2 0.2 {}
T {WRITE} -55 -35 0 0 0.15 0.15 {}
T {VWL} 55 -35 0 1 0.15 0.15 {}
T {VDDL} 55 -15 0 1 0.15 0.15 {}
T {VDDH} 55 5 0 1 0.15 0.15 {}
T {VSS} 55 25 0 1 0.15 0.15 {}
