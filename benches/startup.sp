startup: well bias from VB at VSS and at VDDL
.include ../spice/array.spice
.include ic/startup.spice

vddl vddl 0 {vdd}
vss vss 0 0

* bitlines held by their precharge, wordlines held low by their drivers
xarr bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15
+ blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15
+ vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss
+ vss rbl rblb vddl vss array
XPRE
.csparam vdd={vdd}

.control
set num_threads=1
op
let vb = v(xarr.vb)
let idd = -i(vddl)
print vb idd
.endc
.end
