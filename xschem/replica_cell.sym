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
L 4 -80 -50 -60 -50 {}
T {RBL} -55 -55 0 0 0.15 0.15 {}
B 5 -82.5 -52.5 -77.5 -47.5 {name=RBL dir=inout}
L 4 60 -50 80 -50 {}
T {RBLB} 55 -55 0 1 0.15 0.15 {}
B 5 77.5 -52.5 82.5 -47.5 {name=RBLB dir=inout}
L 4 -80 -30 -60 -30 {}
T {RWL} -55 -35 0 0 0.15 0.15 {}
B 5 -82.5 -32.5 -77.5 -27.5 {name=RWL dir=in}
L 4 60 -30 80 -30 {}
T {VDDL} 55 -35 0 1 0.15 0.15 {}
B 5 77.5 -32.5 82.5 -27.5 {name=VDDL dir=inout}
L 4 -80 -10 -60 -10 {}
T {VSS} -55 -15 0 0 0.15 0.15 {}
B 5 -82.5 -12.5 -77.5 -7.5 {name=VSS dir=inout}
L 4 60 -10 80 -10 {}
T {VB} 55 -15 0 1 0.15 0.15 {}
B 5 77.5 -12.5 82.5 -7.5 {name=VB dir=inout}
T {@symname} -40 -100 0 0 0.2 0.2 {}
T {@name} -40 85 0 0 0.2 0.2 {}
