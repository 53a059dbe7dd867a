macro: whole macro writes and reads its pattern
.include ../spice/woonap.spice
.include ../spice/control.spice
.include ../spice/row_decoder.spice
.include ../spice/column.spice
.include ../spice/array.spice
.include ../spice/well_junction.spice
.include harness.spice
.include stimulus/macro.spice

* SUPPLIES
* The macro's rails are apart from the bench's flip-flops and clock buffer.
vddl vddl 0 {vdd}
vddh vddh 0 {vddh}
vddh_bench vddh_bench 0 {vddh}
vss vss 0 0
xretention vret vss retention_supply
* VRET and the array supply near their levels, as a start for the operating point, which
* still steps gmin at some corners (doc/design_notes.md, Drowsy retention mode)
.nodeset v(vret)=0.4 v(xdut.vdda)={vdd}

xbench clk_src ce_in we_in a0_in a1_in a2_in a3_in d0_in d1_in d2_in d3_in d4_in d5_in d6_in d7_in d8_in d9_in d10_in d11_in d12_in d13_in d14_in d15_in
+ clk ce we a0 a1 a2 a3 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 vddh_bench vss harness
xdut clk ce we a0 a1 a2 a3 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 drowsy
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 vddl vddh vret vss woonap

.csparam vdd={vdd}
.csparam vddh={vddh}

* Gear, since the trapezoidal method rang in the latch nodes at the sharp
* VDDH edges of the sense enables.
* chgtol=1e-16 C: the sense latch regenerates from VDDH within a nanosecond on
* nodes of a few fF, whose whole swing is near the default tolerance of 1e-14
* C. With the default, and with trtol=1 at fs 70 C, one step crossed the sense
* enables and the regeneration, and the latch ended at its balance point or
* on the wrong side.
.option klu method=gear chgtol=1e-16
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(clk) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15) v(xdut.wl0) v(xdut.wl15)
* The data keep ngspice's own time points. A linearized 5 ns grid left
* access_ns known to only half a step.
tran 5n 22100n 0 20n
let clk = v(clk)
let wl0 = v(xdut.wl0)
let wl15 = v(xdut.wl15)
let q0 = v(q0)
let q1 = v(q1)
let q2 = v(q2)
let q3 = v(q3)
let q4 = v(q4)
let q5 = v(q5)
let q6 = v(q6)
let q7 = v(q7)
let q8 = v(q8)
let q9 = v(q9)
let q10 = v(q10)
let q11 = v(q11)
let q12 = v(q12)
let q13 = v(q13)
let q14 = v(q14)
let q15 = v(q15)
.endc
.include probes/macro.spice
.control
wrdata macro.dat clk q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 wl0 wl15 n0_0 n0_1 n0_2 n0_3 n0_4 n0_5 n0_6 n0_7 n0_8 n0_9 n0_10 n0_11 n0_12 n0_13 n0_14 n0_15 n15_0 n15_1 n15_2 n15_3 n15_4 n15_5 n15_6 n15_7 n15_8 n15_9 n15_10 n15_11 n15_12 n15_13 n15_14 n15_15
.endc
.end
