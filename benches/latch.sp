latch: one column with replica timing holds each word for 20 us after its read
* SUPPLIES
vddl vddl 0 {vdd}
vddh_bench vddh_bench 0 {vddh}
vss vss 0 0
vwl_read vwl_read 0 {vdd}

* DATA COLUMN
xr0 bl blb wl0 vddl vss vb bitcell
xr1 bl blb wl1 vddl vss vb bitcell
xr2 bl blb vss vddl vss vb bitcell
xr3 bl blb vss vddl vss vb bitcell
xr4 bl blb vss vddl vss vb bitcell
xr5 bl blb vss vddl vss vb bitcell
xr6 bl blb vss vddl vss vb bitcell
xr7 bl blb vss vddl vss vb bitcell
xr8 bl blb vss vddl vss vb bitcell
xr9 bl blb vss vddl vss vb bitcell
xr10 bl blb vss vddl vss vb bitcell
xr11 bl blb vss vddl vss vb bitcell
xr12 bl blb vss vddl vss vb bitcell
xr13 bl blb vss vddl vss vb bitcell
xr14 bl blb vss vddl vss vb bitcell
xr15 bl blb vss vddl vss vb bitcell
cbl bl vss 8f
cblb blb vss 8f

* REPLICA COLUMN
xrep0 rbl rblb rwl vddl vss vb replica_cell
xrep1 rbl rblb rwl vddl vss vb replica_cell
xrep2 rbl rblb vss vddl vss vb replica_cell
xrep3 rbl rblb vss vddl vss vb replica_cell
xrep4 rbl rblb vss vddl vss vb replica_cell
xrep5 rbl rblb vss vddl vss vb replica_cell
xrep6 rbl rblb vss vddl vss vb replica_cell
xrep7 rbl rblb vss vddl vss vb replica_cell
xrep8 rbl rblb vss vddl vss vb replica_cell
xrep9 rbl rblb vss vddl vss vb replica_cell
xrep10 rbl rblb vss vddl vss vb replica_cell
xrep11 rbl rblb vss vddl vss vb replica_cell
xrep12 rbl rblb vss vddl vss vb replica_cell
xrep13 rbl rblb vss vddl vss vb replica_cell
xrep14 rbl rblb vss vddl vss vb replica_cell
xrep15 rbl rblb vss vddl vss vb replica_cell
crbl rbl vss 8f
crblb rblb vss 8f
crwl rwl vss 10f

* WELLS, one generator for each of the two columns and their share of the
* drawn deep n-well (4734.57 um2 and 317.28 um over 16 columns)
xgen0 vb vddl vss fbb_gen
xgen1 vb vddl vss fbb_gen
xdnw vss vb sky130_fd_pr__model__parasitic__diode_ps2dn area=592 perim=39.7

* COLUMN CIRCUITS
xpre bl blb pch vddl precharge
xpre_replica rbl rblb pch vddl precharge
xwrite bl blb vss vss vss vss write_driver
xsense bl blb pass hdr sae saed rst dl dlb sl sr vddl vddh_bench vss sense_amp
xshift dl dlb q pull level vddl vddh_bench vss level_shifter
xqload vss q vss vss vddh_bench vddh_bench qload sky130_fd_sc_hd__dfxtp_1
xsae rbl rden pass hdr sae saed rst vddl vddh_bench vss sae_gate

* WIRE LOADS, as in spice/column.spice and spice/woonap.spice
csl sl vss 1f
csr sr vss 1f
cdl dl vss 1f
cdlb dlb vss 1f
cpull pull vss 0.5f
clevel level vss 0.5f
cq q vss 2f
cpass pass vss 11f
chdr hdr vss 11f
csae sae vss 11f
csaed saed vss 11f
crst rst vss 11f

* CONTROL, through kit drivers with real edges
* Word 0 holds a 1 and word 1 a 0. Each read is followed by a 20 us park.
vpch_src pch_src 0 pwl(0 0 1000n 0 1001n {vddh} 2010n {vddh} 2011n 0 23000n 0 23001n {vddh} 24010n {vddh} 24011n 0)
xpchbuf pch_src vss vss vddh_bench vddh_bench pch sky130_fd_sc_hd__buf_2
vrden_src rden_src 0 pwl(0 0 1010n 0 1011n {vddh} 1990n {vddh} 1991n 0 23010n 0 23011n {vddh} 23990n {vddh} 23991n 0)
xrdenbuf rden_src vss vss vddh_bench vddh_bench rden sky130_fd_sc_hd__buf_2
xrwlinv rden vss vss vddh_bench vddh_bench rwl_in sky130_fd_sc_hd__inv_2
xrwl rwl_in rwl vwl_read vss wl_driver
vwl0_src wl0_src 0 pwl(0 0 1010n 0 1011n {vddh} 2000n {vddh} 2001n 0)
xwlinv0 wl0_src vss vss vddh_bench vddh_bench wl0_in sky130_fd_sc_hd__inv_2
xwl0 wl0_in wl0 vwl_read vss wl_driver
vwl1_src wl1_src 0 pwl(0 0 23010n 0 23011n {vddh} 24000n {vddh} 24001n 0)
xwlinv1 wl1_src vss vss vddh_bench vddh_bench wl1_in sky130_fd_sc_hd__inv_2
xwl1 wl1_in wl1 vwl_read vss wl_driver

* START
.nodeset v(xr0.q)={vdd} v(xr0.qb)=0
.ic v(xr0.q)={vdd} v(xr0.qb)=0
.nodeset v(xr1.q)=0 v(xr1.qb)={vdd}
.ic v(xr1.q)=0 v(xr1.qb)={vdd}
.nodeset v(xr2.q)={vdd} v(xr2.qb)=0
.ic v(xr2.q)={vdd} v(xr2.qb)=0
.nodeset v(xr3.q)=0 v(xr3.qb)={vdd}
.ic v(xr3.q)=0 v(xr3.qb)={vdd}
.nodeset v(xr4.q)={vdd} v(xr4.qb)=0
.ic v(xr4.q)={vdd} v(xr4.qb)=0
.nodeset v(xr5.q)=0 v(xr5.qb)={vdd}
.ic v(xr5.q)=0 v(xr5.qb)={vdd}
.nodeset v(xr6.q)={vdd} v(xr6.qb)=0
.ic v(xr6.q)={vdd} v(xr6.qb)=0
.nodeset v(xr7.q)=0 v(xr7.qb)={vdd}
.ic v(xr7.q)=0 v(xr7.qb)={vdd}
.nodeset v(xr8.q)={vdd} v(xr8.qb)=0
.ic v(xr8.q)={vdd} v(xr8.qb)=0
.nodeset v(xr9.q)=0 v(xr9.qb)={vdd}
.ic v(xr9.q)=0 v(xr9.qb)={vdd}
.nodeset v(xr10.q)={vdd} v(xr10.qb)=0
.ic v(xr10.q)={vdd} v(xr10.qb)=0
.nodeset v(xr11.q)=0 v(xr11.qb)={vdd}
.ic v(xr11.q)=0 v(xr11.qb)={vdd}
.nodeset v(xr12.q)={vdd} v(xr12.qb)=0
.ic v(xr12.q)={vdd} v(xr12.qb)=0
.nodeset v(xr13.q)=0 v(xr13.qb)={vdd}
.ic v(xr13.q)=0 v(xr13.qb)={vdd}
.nodeset v(xr14.q)={vdd} v(xr14.qb)=0
.ic v(xr14.q)={vdd} v(xr14.qb)=0
.nodeset v(xr15.q)=0 v(xr15.qb)={vdd}
.ic v(xr15.q)=0 v(xr15.qb)={vdd}
.nodeset v(dl)=0 v(dlb)={vdd}
.ic v(dl)=0 v(dlb)={vdd}

.csparam vdd={vdd}

* STEP CONTROL
* Breakpoints across each read's sense window, from RDEN's rise, so that no
* accepted step crosses the sense enables and the regeneration.
.include stimulus/latch_steps.spice

* Gear, a 5 ns step cap and chgtol=1e-16 C, as in the column bench, for the
* same reasons.
.option klu method=gear chgtol=1e-16
.control
set num_threads=1
save v(dl) v(dlb)
tran 2n 44000n 0 5n
compose hold_at values 22e-6 44e-6
compose hold_bits values 1 0
.endc

.include measure/latch_hold.spice
.end
