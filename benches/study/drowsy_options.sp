* One column of 16 cells on VRET in drowsy mode, with its generator kept or cut
* and its bitlines held at VDDL by precharge or left floating. The parameters
* gen_on and bl_held come from scripts/studies/drowsy_options.tcl.

vvdda vdda 0 {vret}
vvddl vddl 0 {vdd}
vss vss 0 0

* BITLINES
xpre bl blb pch vddl precharge
vpch pch 0 {bl_held > 0.5 ? 0 : vddh}
cbl bl vss 20f
cblb blb vss 20f

* COLUMN
xn0 bl blb vss vdda vss vb bitcell
xn1 bl blb vss vdda vss vb bitcell
xn2 bl blb vss vdda vss vb bitcell
xn3 bl blb vss vdda vss vb bitcell
xn4 bl blb vss vdda vss vb bitcell
xn5 bl blb vss vdda vss vb bitcell
xn6 bl blb vss vdda vss vb bitcell
xn7 bl blb vss vdda vss vb bitcell
xn8 bl blb vss vdda vss vb bitcell
xn9 bl blb vss vdda vss vb bitcell
xn10 bl blb vss vdda vss vb bitcell
xn11 bl blb vss vdda vss vb bitcell
xn12 bl blb vss vdda vss vb bitcell
xn13 bl blb vss vdda vss vb bitcell
xn14 bl blb vss vdda vss vb bitcell
xn15 bl blb vss vdda vss vb bitcell

* GENERATOR
* A cut generator is modelled as its supply left open.
rgen vdda gen_supply {gen_on > 0.5 ? 1 : 1e13}
xgen vb gen_supply vss fbb_gen
xdnw vss vb sky130_fd_pr__model__parasitic__diode_ps2dn area=350 perim=19

.nodeset v(xn0.q)={vret} v(xn0.qb)=0
.nodeset v(xn1.q)=0 v(xn1.qb)={vret}
.nodeset v(xn2.q)={vret} v(xn2.qb)=0
.nodeset v(xn3.q)=0 v(xn3.qb)={vret}
.nodeset v(xn4.q)={vret} v(xn4.qb)=0
.nodeset v(xn5.q)=0 v(xn5.qb)={vret}
.nodeset v(xn6.q)={vret} v(xn6.qb)=0
.nodeset v(xn7.q)=0 v(xn7.qb)={vret}
.nodeset v(xn8.q)={vret} v(xn8.qb)=0
.nodeset v(xn9.q)=0 v(xn9.qb)={vret}
.nodeset v(xn10.q)={vret} v(xn10.qb)=0
.nodeset v(xn11.q)=0 v(xn11.qb)={vret}
.nodeset v(xn12.q)={vret} v(xn12.qb)=0
.nodeset v(xn13.q)=0 v(xn13.qb)={vret}
.nodeset v(xn14.q)={vret} v(xn14.qb)=0
.nodeset v(xn15.q)=0 v(xn15.qb)={vret}

.csparam vdd={vdd}
.csparam vret={vret}

.control
set num_threads=1
op
let vb_mv = 1000 * v(vb)
let bl_mv = 1000 * v(bl)
let vret_na = -1e9 * i(vvdda)
let vddl_na = -1e9 * i(vvddl)
let power_nw = vret * vret_na + vdd * vddl_na
let margin_mv = 1000 * abs(v(xn0.q) - v(xn0.qb))
let margin1_mv = 1000 * abs(v(xn1.q) - v(xn1.qb))
if margin1_mv < margin_mv
  let margin_mv = margin1_mv
end
print vb_mv bl_mv vret_na vddl_na power_nw margin_mv
.endc
.end
