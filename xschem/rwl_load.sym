v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -30 60 -30 {}
L 4 -60 30 60 30 {}
L 4 -60 -30 -60 30 {}
L 4 60 -30 60 30 {}
L 4 60 -10 80 -10 {}
L 4 60 10 80 10 {}
B 5 77.5 -12.5 82.5 -7.5 {name=RWL dir=inout}
B 5 77.5 7.5 82.5 12.5 {name=VSS dir=inout}
T {@symname} -30 -45 0 0 0.2 0.2 {}
T {@name} -30 35 0 0 0.2 0.2 {}
T {RWL} 55 -15 0 1 0.15 0.15 {}
T {VSS} 55 5 0 1 0.15 0.15 {}
