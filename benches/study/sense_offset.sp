sense_offset: input offset of 16 sense amplifiers under mismatch, from a staircase of bitline splits
* scripts/studies/sense_offset.tcl writes hdr.spice (models, mismatch on, the seed),
* design.spice (the leaf cells and the kit's standard cells), steps.spice (the
* staircase of bitline levels, the precharge and SAE pulses) and measures.spice
* (the transient and, with ngspice's measures, every DL at the end of each
* step). Each step precharges the bitlines to VDDL - 30 mV +- split/2, lets
* them float, raises RDEN and drops RBL, so that the sense enable gate fires
* the 16 amplifiers as in a read. A site's offset is the split at which its
* decision turns.
.include hdr.spice
.include design.spice
.include steps.spice

* SUPPLIES
vddl vddl 0 {vdd}
vddh vddh 0 {vddh}
vss vss 0 0

* PCH and RDEN come from VDDH gates, and the sense enable gate drives the
* 16 amplifiers, as in the macro
xpchbuf pch_src vss vss vddh vddh pch sky130_fd_sc_hd__buf_2
xrdenbuf rden_src vss vss vddh vddh rden sky130_fd_sc_hd__buf_2
xsae rbl rden pass hdr sae saed rst vddl vddh vss sae_gate

* One site: both bitlines precharged from their own level, a bitline's
* capacitance of 16 cells and wire, and the sense amplifier
.subckt offset_site BL_LEVEL BLB_LEVEL PCH PASS HDR SAE SAED RST VDDL VDDH VSS
xpre_bl bl spare_bl pch bl_level precharge
xpre_blb spare_blb blb pch blb_level precharge
cbl bl vss 30f
cblb blb vss 30f
xsense bl blb pass hdr sae saed rst dl dlb sl sr vddl vddh vss sense_amp
csl sl vss 1f
csr sr vss 1f
cdl dl vss 1f
cdlb dlb vss 1f
.ends offset_site

x0 bl_level blb_level pch pass hdr sae saed rst vddl vddh vss offset_site
x1 bl_level blb_level pch pass hdr sae saed rst vddl vddh vss offset_site
x2 bl_level blb_level pch pass hdr sae saed rst vddl vddh vss offset_site
x3 bl_level blb_level pch pass hdr sae saed rst vddl vddh vss offset_site
x4 bl_level blb_level pch pass hdr sae saed rst vddl vddh vss offset_site
x5 bl_level blb_level pch pass hdr sae saed rst vddl vddh vss offset_site
x6 bl_level blb_level pch pass hdr sae saed rst vddl vddh vss offset_site
x7 bl_level blb_level pch pass hdr sae saed rst vddl vddh vss offset_site
x8 bl_level blb_level pch pass hdr sae saed rst vddl vddh vss offset_site
x9 bl_level blb_level pch pass hdr sae saed rst vddl vddh vss offset_site
x10 bl_level blb_level pch pass hdr sae saed rst vddl vddh vss offset_site
x11 bl_level blb_level pch pass hdr sae saed rst vddl vddh vss offset_site
x12 bl_level blb_level pch pass hdr sae saed rst vddl vddh vss offset_site
x13 bl_level blb_level pch pass hdr sae saed rst vddl vddh vss offset_site
x14 bl_level blb_level pch pass hdr sae saed rst vddl vddh vss offset_site
x15 bl_level blb_level pch pass hdr sae saed rst vddl vddh vss offset_site

.ic v(x0.dl)=0 v(x1.dl)=0 v(x2.dl)=0 v(x3.dl)=0 v(x4.dl)=0 v(x5.dl)=0 v(x6.dl)=0 v(x7.dl)=0
.ic v(x8.dl)=0 v(x9.dl)=0 v(x10.dl)=0 v(x11.dl)=0 v(x12.dl)=0 v(x13.dl)=0 v(x14.dl)=0 v(x15.dl)=0

* Gear, as in the column bench.
* chgtol=1e-16 C: the sense latch regenerates from VDDH within a nanosecond on
* nodes of a few fF, whose whole swing is near the default tolerance of 1e-14
* C. With the default, and with trtol=1 at fs 70 C, one step crossed the sense
* enables and the regeneration, and the latch ended at its balance point or
* on the wrong side.
.option klu method=gear chgtol=1e-16
.include measures.spice
.end
