nodes: a deck for the node-name tests
.include nodes_cells.spice
vdd vdd 0 1
x1 in out vdd 0 cell
x2 in out2 vdd 0 flat
.ic v(x1.n)=0 v(top_only)=1
.nodeset v(x2.xinv1_n)=1
.save v(x1.xinv1.stack)
.control
save v(out)
tran 1n 10n
let probe = v(x1.xinv2.in)
.endc
.end
