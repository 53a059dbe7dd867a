sense_offset: input offset of 16 sense amplifiers under mismatch, from a staircase of bitline splits
* scripts/sense_offset.tcl writes hdr.spice (models, mismatch on, the seed),
* design.spice (the leaf cells and the kit's standard cells), steps.spice (the
* staircase of bitline levels, the precharge and SAE pulses) and measures.spice
* (the transient and, with ngspice's measures, every DL at the end of each
* step). Each step precharges the bitlines to VDDL - 30 mV +- split/2, lets
* them float and fires SAE, as a read does. A site's offset is the split at
* which its decision turns.
.include hdr.spice
.include design.spice
.include steps.spice

* SUPPLIES
vddl vddl 0 {vdd}
vddh vddh 0 {vddh}
vss vss 0 0

* PCH and SAE come from VDDH gates, as in the macro
xpchbuf pch_src vss vss vddh vddh pch sky130_fd_sc_hd__buf_2
xsaebuf sae_src vss vss vddh vddh sae sky130_fd_sc_hd__buf_4
* SAEN, the VDDL complement of SAE, as the macro's sae_gate makes it
xsaenp saen sae vddl vddl sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4
xsaenn saen sae vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2

* One site: both bitlines precharged from their own level, a bitline's
* capacitance of 16 cells and wire, and the sense amplifier
.subckt offset_site BL_LEVEL BLB_LEVEL PCH SAE SAEN VDDL VSS
xpre_bl bl spare_bl pch bl_level precharge
xpre_blb spare_blb blb pch blb_level precharge
cbl bl vss 30f
cblb blb vss 30f
xsense bl blb sae saen dl dlb vddl vss sense_amp
.ends offset_site

x0 bl_level blb_level pch sae saen vddl vss offset_site
x1 bl_level blb_level pch sae saen vddl vss offset_site
x2 bl_level blb_level pch sae saen vddl vss offset_site
x3 bl_level blb_level pch sae saen vddl vss offset_site
x4 bl_level blb_level pch sae saen vddl vss offset_site
x5 bl_level blb_level pch sae saen vddl vss offset_site
x6 bl_level blb_level pch sae saen vddl vss offset_site
x7 bl_level blb_level pch sae saen vddl vss offset_site
x8 bl_level blb_level pch sae saen vddl vss offset_site
x9 bl_level blb_level pch sae saen vddl vss offset_site
x10 bl_level blb_level pch sae saen vddl vss offset_site
x11 bl_level blb_level pch sae saen vddl vss offset_site
x12 bl_level blb_level pch sae saen vddl vss offset_site
x13 bl_level blb_level pch sae saen vddl vss offset_site
x14 bl_level blb_level pch sae saen vddl vss offset_site
x15 bl_level blb_level pch sae saen vddl vss offset_site

.ic v(x0.dl)=0 v(x1.dl)=0 v(x2.dl)=0 v(x3.dl)=0 v(x4.dl)=0 v(x5.dl)=0 v(x6.dl)=0 v(x7.dl)=0
.ic v(x8.dl)=0 v(x9.dl)=0 v(x10.dl)=0 v(x11.dl)=0 v(x12.dl)=0 v(x13.dl)=0 v(x14.dl)=0 v(x15.dl)=0

* Gear: under the trapezoidal method the sharp VDDH edge of SAE rang in the
* latch nodes, and at fs 70 C, 0.6 V the column read all four bits wrong
* with a 10 ns step cap, while gear and a 0.05 ns step both read them right.
.option klu method=gear
.include measures.spice
.end
