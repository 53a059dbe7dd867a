* Two-level macro for the rail split: a column split in two groups, and a
* top whose instances fall in four groups, one of them with its own ground.
.subckt col BL PCH Q VDDL VDDH VSS
Xpre BL PCH VDDL pre
Xshift BL Q VDDL VDDH VSS shifter
.ends

.subckt top CLK Q0 Q1 VDDL VDDH VSS
* CONTROL
xctl CLK PCH VDDL VDDH VSS ctl
xmem BL0 BL1 VDDL
+ VSS mem
xcol0 BL0 PCH Q0 VDDL VDDH VSS col
xcol1 BL1 PCH Q1 VDDL VDDH VSS col
.ends top
