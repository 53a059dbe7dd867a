* Array with two cells, a generator, the deep n-well diode and a wire load
.subckt arr BL WL VDDL VSS
xc0 BL WL VDDL VSS VB cell
xc1 BL VSS VDDL VSS VB cell
xgen VB VDDL VSS gen
xdnw VSS VB sky130_fd_pr__model__parasitic__diode_ps2dn area=100 perim=40
cbl BL VSS 8f
.ends arr

.subckt cell BL WL VDDL VSS VB
XMPU Q QB VDDL VB sky130_fd_pr__pfet_01v8_lvt L=0.6 W=0.42 nf=1 ad='int((nf+1)/2) * W/nf * 0.29'
+ as='int((nf+2)/2) * W/nf * 0.29'
XMPD Q QB VSS VB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1.68 nf=1 ad='0.29 * W'
.ends

.subckt gen VB VDDL VSS
XMGN VB VSS VSS VB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=40 nf=8
XMGP VB VDDL VDDL VB sky130_fd_pr__pfet_01v8_lvt L=0.35 W=1 nf=1
.ends

* A cell whose pull-up sits in a well on VDDL, not VB
.subckt cell_tied BL WL VDDL VSS VB
XMPU Q QB VDDL VDDL sky130_fd_pr__pfet_01v8_lvt L=0.6 W=0.42 nf=1
.ends

* A cell holding a resistor
.subckt cell_resistor BL WL VDDL VSS VB
R1 Q VSS 1e6
.ends

.subckt arr_tied BL WL VDDL VSS
xc0 BL WL VDDL VSS VB cell_tied
.ends

.subckt arr_resistor BL WL VDDL VSS
xc0 BL WL VDDL VSS VB cell_resistor
.ends

.subckt arr_unknown BL WL VDDL VSS
xc0 BL WL VDDL VSS VB cell
xr0 BL VSS VDDL VSS VB rom
.ends
