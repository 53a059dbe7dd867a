* Woonap deep n-well junction
* The p-substrate to deep n-well diode of the array, which Magic does not
* extract. VB reverse biases it. The drawn deep n-well is one rectangle of
* 118.78 um by 39.86 um over the array and its generators.
.subckt well_junction VB VSS
xdnw VSS VB sky130_fd_pr__model__parasitic__diode_ps2dn area=4734.57 perim=317.28
.ends well_junction
