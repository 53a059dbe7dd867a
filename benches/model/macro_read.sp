* model: whole macro reads word 0 once, the transistor reference of the model
* Drawn array extracted, periphery on the schematic, inputs from flip-flops
* launched on the falling edge of CLK and every Q loaded by a flip-flop, as in
* the macro bench.

* SUPPLIES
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
* chgtol as in the macro bench, so that no step crosses a regeneration
.option klu method=gear chgtol=1e-16
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(clk) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
+ v(xdut.wl0) v(xdut.bl0) v(xdut.blb0) v(xdut.rbl) v(xdut.sae) v(xdut.xcolumn0.dl) v(xdut.xcolumn0.dlb)
tran 5n 3700n 0 20n

* STAGES OF THE READ, on the native time points
let half_vdd = vdd / 2
let half_vddh = vddh / 2
meas tran t_clk when v(clk)=$&half_vddh rise=1 td=1500n
meas tran t_wl when v(xdut.wl0)=$&half_vdd rise=1 td=1500n
meas tran t_sae when v(xdut.sae)=$&half_vddh rise=1 td=1500n
meas tran bl_sae find v(xdut.bl0) when v(xdut.sae)=$&half_vddh rise=1 td=1500n
meas tran blb_sae find v(xdut.blb0) when v(xdut.sae)=$&half_vddh rise=1 td=1500n
meas tran t_cross when v(xdut.xcolumn0.dl)=v(xdut.xcolumn0.dlb) cross=1 td=1500n
meas tran t_q0 when v(q0)=$&half_vddh cross=1 td=1500n
meas tran t_q1 when v(q1)=$&half_vddh cross=1 td=1500n
meas tran t_q2 when v(q2)=$&half_vddh cross=1 td=1500n
meas tran t_q3 when v(q3)=$&half_vddh cross=1 td=1500n
meas tran t_q4 when v(q4)=$&half_vddh cross=1 td=1500n
meas tran t_q5 when v(q5)=$&half_vddh cross=1 td=1500n
meas tran t_q6 when v(q6)=$&half_vddh cross=1 td=1500n
meas tran t_q7 when v(q7)=$&half_vddh cross=1 td=1500n
meas tran t_q8 when v(q8)=$&half_vddh cross=1 td=1500n
meas tran t_q9 when v(q9)=$&half_vddh cross=1 td=1500n
meas tran t_q10 when v(q10)=$&half_vddh cross=1 td=1500n
meas tran t_q11 when v(q11)=$&half_vddh cross=1 td=1500n
meas tran t_q12 when v(q12)=$&half_vddh cross=1 td=1500n
meas tran t_q13 when v(q13)=$&half_vddh cross=1 td=1500n
meas tran t_q14 when v(q14)=$&half_vddh cross=1 td=1500n
meas tran t_q15 when v(q15)=$&half_vddh cross=1 td=1500n

* WAVEFORMS for the pattern check and the datasheet's plot
linearize
let clk = v(clk)
let wl0 = v(xdut.wl0)
let bl0 = v(xdut.bl0)
let blb0 = v(xdut.blb0)
let rbl = v(xdut.rbl)
let sae = v(xdut.sae)
let dl0 = v(xdut.xcolumn0.dl)
let dlb0 = v(xdut.xcolumn0.dlb)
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
wrdata read.dat clk wl0 bl0 blb0 rbl sae dl0 dlb0 q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15
.endc
