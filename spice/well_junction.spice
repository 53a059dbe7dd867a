* Woonap deep n-well junction
* The p-substrate to deep n-well diode of the array, which Magic does not
* extract. VB reverse biases it. Area and perimeter are estimates until the
* array is drawn.
.subckt well_junction VB VSS
xdnw VSS VB sky130_fd_pr__model__parasitic__diode_ps2dn area=5600 perim=300
.ends well_junction
