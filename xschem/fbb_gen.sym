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
L 4 -80 -30 -60 -30 {}
T {VB} -55 -35 0 0 0.15 0.15 {}
B 5 -82.5 -32.5 -77.5 -27.5 {name=VB dir=inout}
L 4 60 -30 80 -30 {}
T {VDDL} 55 -35 0 1 0.15 0.15 {}
B 5 77.5 -32.5 82.5 -27.5 {name=VDDL dir=inout}
L 4 -80 -10 -60 -10 {}
T {VSS} -55 -15 0 0 0.15 0.15 {}
B 5 -82.5 -12.5 -77.5 -7.5 {name=VSS dir=inout}
T {@symname} -40 -80 0 0 0.2 0.2 {}
T {@name} -40 65 0 0 0.2 0.2 {}
