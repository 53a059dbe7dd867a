bipolar: collector currents of the vertical npn and pnp under the forward-biased junctions
* scripts/studies/bipolar_study.tcl writes hdr.spice (models) and bias.spice: VB of the
* corner's standby state and the emitter area and perimeter of the junctions
* that it forward biases, from benches/study/standby_split.sp.
.include hdr.spice
.include bias.spice

* NPN, n+ emitter on VSS, p-well base and deep n-well collector both on VB
vcn1 cn1 0 {vb}
vbn1 bn1 0 {vb}
xn1 cn1 bn1 0 0 sky130_fd_pr__npn_05v5_W1p00L1p00
vcn2 cn2 0 {vb}
vbn2 bn2 0 {vb}
xn2 cn2 bn2 0 0 sky130_fd_pr__npn_05v5_W1p00L2p00

* PNP, p+ emitter on VDDL, n-well base on VB, substrate collector on VSS
vep1 ep1 0 {vdd}
vbp1 bp1 0 {vb}
vcp1 cp1 0 0
xp1 cp1 bp1 ep1 sky130_fd_pr__pnp_05v5_W0p68L0p68
vep2 ep2 0 {vdd}
vbp2 bp2 0 {vb}
vcp2 cp2 0 0
xp2 cp2 bp2 ep2 sky130_fd_pr__pnp_05v5_W3p40L3p40

* At 0 C the default gmin of 1e-12 S across each junction passes more than
* a kit bipolar's collector current, so it is lowered to 1e-18 S.
.option gmin=1e-18

.csparam vdd={vdd}
.csparam vb={vb}
.csparam area_n={area_n}
.csparam perim_n={perim_n}
.csparam area_p={area_p}
.csparam perim_p={perim_p}

.control
set num_threads=1
op

* ONE KIT DEVICE EACH
let npn_small = -i(vcn1)
let npn_large = -i(vcn2)
let pnp_small = i(vcp1)
let pnp_large = i(vcp2)

* SCALED BY AREA
* The kit's bipolars take no area, so the smaller device's current is scaled
* by the emitter area, 1 um2 for the npn and 0.4624 um2 for the pnp.
let npn_area_na = 1e9 * npn_small * area_n / 1.0
let pnp_area_na = 1e9 * pnp_small * area_p / 0.4624

* AREA AND PERIMETER FITTED TO BOTH SIZES
* npn 1 by 1 and 1 by 2 um, pnp 0.68 and 3.4 um square
let npn_per_um2 = (npn_small * 6 - npn_large * 4) / (1 * 6 - 2 * 4)
let npn_per_um = (1 * npn_large - 2 * npn_small) / (1 * 6 - 2 * 4)
let pnp_per_um2 = (pnp_small * 13.6 - pnp_large * 2.72) / (0.4624 * 13.6 - 11.56 * 2.72)
let pnp_per_um = (0.4624 * pnp_large - 11.56 * pnp_small) / (0.4624 * 13.6 - 11.56 * 2.72)
let npn_fit_na = 1e9 * (npn_per_um2 * area_n + npn_per_um * perim_n)
let pnp_fit_na = 1e9 * (pnp_per_um2 * area_p + pnp_per_um * perim_p)

let vbe_npn_mv = 1e3 * vb
let veb_pnp_mv = 1e3 * (vdd - vb)
let npn_small_pa = 1e12 * npn_small
let pnp_small_pa = 1e12 * pnp_small
print vbe_npn_mv veb_pnp_mv npn_small_pa pnp_small_pa
print npn_area_na npn_fit_na pnp_area_na pnp_fit_na
.endc
.end
