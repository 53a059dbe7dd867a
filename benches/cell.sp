cell: read butterfly and bitline write margin of one cell in its column
* One column of 16 cells with its generator and its share of the deep n-well
* junction. Each storage node of the cell under test is forced in turn
* through a switch resistor for the butterfly.

vddl vddl 0 {vdd}
vss vss 0 0
vbl bl 0 {vdd}
vblb blb 0 {vdd}
vwl wl 0 {vdd}

* COLUMN
xcut bl blb wl vddl vss vb bitcell
xn1 bl blb vss vddl vss vb bitcell
xn2 bl blb vss vddl vss vb bitcell
xn3 bl blb vss vddl vss vb bitcell
xn4 bl blb vss vddl vss vb bitcell
xn5 bl blb vss vddl vss vb bitcell
xn6 bl blb vss vddl vss vb bitcell
xn7 bl blb vss vddl vss vb bitcell
xn8 bl blb vss vddl vss vb bitcell
xn9 bl blb vss vddl vss vb bitcell
xn10 bl blb vss vddl vss vb bitcell
xn11 bl blb vss vddl vss vb bitcell
xn12 bl blb vss vddl vss vb bitcell
xn13 bl blb vss vddl vss vb bitcell
xn14 bl blb vss vddl vss vb bitcell
xn15 bl blb vss vddl vss vb bitcell
xgen vb vddl vss fbb_gen
xdnw vss vb sky130_fd_pr__model__parasitic__diode_ps2dn area=350 perim=19

* BUTTERFLY FORCING
vforce_qb force_qb 0 0
vforce_q force_q 0 0
rforce_qb force_qb xcut.qb 1e15
rforce_q force_q xcut.q 1e15

.nodeset v(xcut.q)={vdd} v(xcut.qb)=0
.nodeset v(xn1.q)={vdd} v(xn1.qb)=0
.nodeset v(xn2.q)=0 v(xn2.qb)={vdd}
.nodeset v(xn3.q)={vdd} v(xn3.qb)=0
.nodeset v(xn4.q)=0 v(xn4.qb)={vdd}
.nodeset v(xn5.q)={vdd} v(xn5.qb)=0
.nodeset v(xn6.q)=0 v(xn6.qb)={vdd}
.nodeset v(xn7.q)={vdd} v(xn7.qb)=0
.nodeset v(xn8.q)=0 v(xn8.qb)={vdd}
.nodeset v(xn9.q)={vdd} v(xn9.qb)=0
.nodeset v(xn10.q)=0 v(xn10.qb)={vdd}
.nodeset v(xn11.q)={vdd} v(xn11.qb)=0
.nodeset v(xn12.q)=0 v(xn12.qb)={vdd}
.nodeset v(xn13.q)={vdd} v(xn13.qb)=0
.nodeset v(xn14.q)=0 v(xn14.qb)={vdd}
.nodeset v(xn15.q)={vdd} v(xn15.qb)=0
.csparam vdd={vdd}
.csparam vddh={vddh}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* hold state and well bias
alter vwl dc=0
op
let vb_mv = v(vb) * 1000
print vb_mv

* read butterfly, wordline at VDDL
alter vwl dc=$&vdd
alter rforce_qb 1e-3
dc vforce_qb 0 $&vdd 0.01
let fa = v(xcut.q)
alter rforce_qb 1e15
alter rforce_q 1e-3
dc vforce_q 0 $&vdd 0.01
let fb = v(xcut.qb)
wrdata cell_read.dat dc1.fa dc2.fb

* write, wordline at VDDH, BL swept down
alter rforce_q 1e15
alter vwl dc=$&vddh
dc vbl $&vdd 0 -0.01
let q = v(xcut.q)
let qb = v(xcut.qb)
wrdata cell_write.dat q qb
.endc
.end
