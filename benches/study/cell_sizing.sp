cell sizing: read butterfly, write sweep and column leakage over cell and generator sizes
* The bitcell topology with its sizes as parameters, for the sizing study only.
* The product cell is xschem/bitcell.sch. Sizes and the well bias source come
* from sizes.spice, which scripts/studies/cell_study.tcl writes for each point.
.include sizes.spice

.subckt cell_sized BL BLB WL VDDL VSS VB
xpu1 q qb VDDL VB sky130_fd_pr__pfet_01v8_lvt l={pul} w={puw} as={0.29*puw} ad={0.29*puw} ps={2*(puw+0.29)} pd={2*(puw+0.29)}
xpu2 qb q VDDL VB sky130_fd_pr__pfet_01v8_lvt l={pul} w={puw} as={0.29*puw} ad={0.29*puw} ps={2*(puw+0.29)} pd={2*(puw+0.29)}
xpd1 q qb VSS VB sky130_fd_pr__nfet_01v8_lvt l={pdl} w={pdw} as={0.29*pdw} ad={0.29*pdw} ps={2*(pdw+0.29)} pd={2*(pdw+0.29)}
xpd2 qb q VSS VB sky130_fd_pr__nfet_01v8_lvt l={pdl} w={pdw} as={0.29*pdw} ad={0.29*pdw} ps={2*(pdw+0.29)} pd={2*(pdw+0.29)}
xpg1 BL WL q VB sky130_fd_pr__nfet_01v8_lvt l={pgl} w={pgw} as={0.29*pgw} ad={0.29*pgw} ps={2*(pgw+0.29)} pd={2*(pgw+0.29)}
xpg2 BLB WL qb VB sky130_fd_pr__nfet_01v8_lvt l={pgl} w={pgw} as={0.29*pgw} ad={0.29*pgw} ps={2*(pgw+0.29)} pd={2*(pgw+0.29)}
.ends

vddl vddl 0 {vdd}
vss vss 0 0
vbl bl 0 {vdd}
vblb blb 0 {vdd}
vwl wl 0 {vdd}

* COLUMN
xcut bl blb wl vddl vss vb cell_sized
xn1 bl blb vss vddl vss vb cell_sized
xn2 bl blb vss vddl vss vb cell_sized
xn3 bl blb vss vddl vss vb cell_sized
xn4 bl blb vss vddl vss vb cell_sized
xn5 bl blb vss vddl vss vb cell_sized
xn6 bl blb vss vddl vss vb cell_sized
xn7 bl blb vss vddl vss vb cell_sized
xn8 bl blb vss vddl vss vb cell_sized
xn9 bl blb vss vddl vss vb cell_sized
xn10 bl blb vss vddl vss vb cell_sized
xn11 bl blb vss vddl vss vb cell_sized
xn12 bl blb vss vddl vss vb cell_sized
xn13 bl blb vss vddl vss vb cell_sized
xn14 bl blb vss vddl vss vb cell_sized
xn15 bl blb vss vddl vss vb cell_sized

* WELL BIAS, a fixed source, the generator or neither (from sizes.spice)
vbias vbias 0 {vbfix}
rbias vbias vb {rbias}
xgn vbgen vss vss vbgen sky130_fd_pr__nfet_01v8_lvt l=0.15 w={gnw} nf=8 as={0.29*gnw*5/8} ad={0.29*gnw/2} ps={2*5*(gnw/8+0.29)} pd={2*4*(gnw/8+0.29)}
xgp vbgen vddl vddl vbgen sky130_fd_pr__pfet_01v8_lvt l=0.35 w={gpw} as={0.29*gpw} ad={0.29*gpw} ps={2*(gpw+0.29)} pd={2*(gpw+0.29)}
rgen vbgen vb {rgen}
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
alter vwl dc=0
op
let vb_mv = v(vb) * 1000
let column_na = -i(vddl) * 1e9
print vb_mv column_na
alter vwl dc=$&vdd
alter rforce_qb 1e-3
dc vforce_qb 0 $&vdd 0.005
let fa = v(xcut.q)
alter rforce_qb 1e15
alter rforce_q 1e-3
dc vforce_q 0 $&vdd 0.005
let fb = v(xcut.qb)
wrdata cell_read.dat dc1.fa dc2.fb
alter rforce_q 1e15
alter vwl dc=$&vddh
dc vbl $&vdd 0 -0.005
let q = v(xcut.q)
let qb = v(xcut.qb)
wrdata cell_write.dat q qb
.endc
.end
