* cells for the node-name tests
.subckt cell a b vdd vss
xinv1 a n vdd vss inverter
xinv2 n b vdd vss inverter
c1 n vss 1f
.ends cell

.subckt inverter in out vdd vss
m1 out in vdd vdd pmos w=1 l=0.15
m2 out in stack vss nmos w=1 l=0.15
m3 stack in vss vss nmos w=1 l=0.15
.ends inverter

* a flat extraction of cell, where x1/n is written x1_n
.subckt flat a b vdd vss
m1 xinv1_n a vdd vdd pmos w=1 l=0.15
m2 xinv1_n a vss vss nmos w=1 l=0.15
m3 b xinv1_n vdd vdd pmos
+ w=1 l=0.15
.ends flat
