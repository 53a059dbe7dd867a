energy: read energy per access, a word and its inverse read alternately
.include ../spice/woonap.spice
.include ../spice/control.spice
.include ../spice/row_decoder.spice
.include ../spice/column.spice
.include ../spice/array.spice
.include ../spice/well_junction.spice
.include harness.spice
.include stimulus/energy.spice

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

* The trapezoidal method rings the VDDH current at its own step, so gear.
* chgtol=1e-16 C: the sense latch regenerates from VDDH within a nanosecond on
* nodes of a few fF, whose whole swing is near the default tolerance of 1e-14
* C. With the default, and with trtol=1 at fs 70 C, one step crossed the sense
* enables and the regeneration, and the latch ended at its balance point or
* on the wrong side.
.option klu method=gear chgtol=1e-16
.control
set num_threads=1
save i(vddl) i(vddh)
tran 5n 18100n 0 20n

* ENERGY OF THE FOURTH TO SEVENTH READS
meas tran charge_vddl integ i(vddl) from=8000n to=16000n
meas tran charge_vddh integ i(vddh) from=8000n to=16000n
let read_vddl_pj = -1e12 * vdd * charge_vddl / 4
let read_vddh_pj = -1e12 * vddh * charge_vddh / 4
let read_pj = read_vddl_pj + read_vddh_pj
print read_pj read_vddl_pj read_vddh_pj
.endc
.end
