startup: well bias from VB at VSS and at VDDL
* Two copies of the array with its generators, one starting with the wells at
* VSS and one at VDDL. Precharge holds the bitlines and the wordlines are low.
.include ../spice/array.spice
.include ../spice/well_junction.spice
.include ic/startup.spice

vddl vddl 0 {vdd}
vss vss 0 0

* ARRAY, WELLS STARTING AT VSS
xlow low_bl0 low_bl1 low_bl2 low_bl3 low_bl4 low_bl5 low_bl6 low_bl7 low_bl8 low_bl9 low_bl10 low_bl11 low_bl12 low_bl13 low_bl14 low_bl15
+ low_blb0 low_blb1 low_blb2 low_blb3 low_blb4 low_blb5 low_blb6 low_blb7 low_blb8 low_blb9 low_blb10 low_blb11 low_blb12 low_blb13 low_blb14 low_blb15
+ vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss low_rbl low_rblb vddl vss low_vb array
xwell_low low_vb vss well_junction
xpre_low0 low_bl0 low_blb0 vss vddl precharge
xpre_low1 low_bl1 low_blb1 vss vddl precharge
xpre_low2 low_bl2 low_blb2 vss vddl precharge
xpre_low3 low_bl3 low_blb3 vss vddl precharge
xpre_low4 low_bl4 low_blb4 vss vddl precharge
xpre_low5 low_bl5 low_blb5 vss vddl precharge
xpre_low6 low_bl6 low_blb6 vss vddl precharge
xpre_low7 low_bl7 low_blb7 vss vddl precharge
xpre_low8 low_bl8 low_blb8 vss vddl precharge
xpre_low9 low_bl9 low_blb9 vss vddl precharge
xpre_low10 low_bl10 low_blb10 vss vddl precharge
xpre_low11 low_bl11 low_blb11 vss vddl precharge
xpre_low12 low_bl12 low_blb12 vss vddl precharge
xpre_low13 low_bl13 low_blb13 vss vddl precharge
xpre_low14 low_bl14 low_blb14 vss vddl precharge
xpre_low15 low_bl15 low_blb15 vss vddl precharge
xpre_low_replica low_rbl low_rblb vss vddl precharge

* ARRAY, WELLS STARTING AT VDDL
xhigh high_bl0 high_bl1 high_bl2 high_bl3 high_bl4 high_bl5 high_bl6 high_bl7 high_bl8 high_bl9 high_bl10 high_bl11 high_bl12 high_bl13 high_bl14 high_bl15
+ high_blb0 high_blb1 high_blb2 high_blb3 high_blb4 high_blb5 high_blb6 high_blb7 high_blb8 high_blb9 high_blb10 high_blb11 high_blb12 high_blb13 high_blb14 high_blb15
+ vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss high_rbl high_rblb vddl vss high_vb array
xwell_high high_vb vss well_junction
xpre_high0 high_bl0 high_blb0 vss vddl precharge
xpre_high1 high_bl1 high_blb1 vss vddl precharge
xpre_high2 high_bl2 high_blb2 vss vddl precharge
xpre_high3 high_bl3 high_blb3 vss vddl precharge
xpre_high4 high_bl4 high_blb4 vss vddl precharge
xpre_high5 high_bl5 high_blb5 vss vddl precharge
xpre_high6 high_bl6 high_blb6 vss vddl precharge
xpre_high7 high_bl7 high_blb7 vss vddl precharge
xpre_high8 high_bl8 high_blb8 vss vddl precharge
xpre_high9 high_bl9 high_blb9 vss vddl precharge
xpre_high10 high_bl10 high_blb10 vss vddl precharge
xpre_high11 high_bl11 high_blb11 vss vddl precharge
xpre_high12 high_bl12 high_blb12 vss vddl precharge
xpre_high13 high_bl13 high_blb13 vss vddl precharge
xpre_high14 high_bl14 high_blb14 vss vddl precharge
xpre_high15 high_bl15 high_blb15 vss vddl precharge
xpre_high_replica high_rbl high_rblb vss vddl precharge

.ic v(low_vb)=0 v(high_vb)={vdd}

.option klu
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let vb = v(low_vb)
wrdata startup_op.dat vb
save v(low_vb) v(high_vb)
tran 10u 2100u
linearize
let vb_low = v(low_vb)
let vb_high = v(high_vb)
wrdata startup_low.dat vb_low
wrdata startup_high.dat vb_high
.endc
.end
