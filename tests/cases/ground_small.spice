* A small flat netlist for tests/ground_couplings.test: a coupling of 0.2 fF
* between A and B, three capacitors to VSS on A and B, one of them with a
* unit suffix, and a coupling of 4 fF from B to the supply VDD.
.subckt small A B VDD VSS
X0 A B VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15
+ ad=0.1 as=0.1 pd=1 ps=1
C0 A B 2e-16
C1 A VSS 1e-15
C2 A VSS 0.5f
C3 VSS B 3e-15
C4 B VDD 4f
C5 VDD VSS 1.5e-15
X1 VDD A B VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.1 as=0.1 pd=1 ps=1
.ends small
