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
L 4 60 -40 80 -40 {}
L 4 -80 -20 -60 -20 {}
L 4 60 -20 80 -20 {}
L 4 -80 0 -60 0 {}
L 4 60 0 80 0 {}
L 4 -80 20 -60 20 {}
L 4 60 20 80 20 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=A dir=in}
B 5 77.5 -42.5 82.5 -37.5 {name=AB dir=in}
B 5 -82.5 -22.5 -77.5 -17.5 {name=Y dir=out}
B 5 -82.5 17.5 -77.5 22.5 {name=PULL dir=inout}
B 5 77.5 17.5 82.5 22.5 {name=LEVEL dir=inout}
B 5 77.5 -22.5 82.5 -17.5 {name=VDDL dir=inout}
B 5 -82.5 -2.5 -77.5 2.5 {name=VDDH dir=inout}
B 5 77.5 -2.5 82.5 2.5 {name=VSS dir=inout}
T {@symname} -30 -55 0 0 0.2 0.2 {}
T {@name} -30 65 0 0 0.2 0.2 {}
T {A} -55 -45 0 0 0.15 0.15 {}
T {AB} 55 -45 0 1 0.15 0.15 {}
T {Y} -55 -25 0 0 0.15 0.15 {}
T {VDDL} 55 -25 0 1 0.15 0.15 {}
T {VDDH} -55 -5 0 0 0.15 0.15 {}
T {VSS} 55 -5 0 1 0.15 0.15 {}
T {PULL} -55 15 0 0 0.15 0.15 {}
T {LEVEL} 55 15 0 1 0.15 0.15 {}
