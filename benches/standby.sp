standby: idle current with CLK parked low and high, a read after each
.include ../spice/woonap.spice
.include ../spice/control.spice
.include ../spice/row_decoder.spice
.include ../spice/column.spice
.include ../spice/array.spice
.include ../spice/well_junction.spice
.include harness.spice
.include stimulus/standby.spice

* SUPPLIES
* The macro's rails are apart from the bench's flip-flops and clock buffer.
vddl vddl 0 {vdd}
vddh vddh 0 {vddh}
vddh_bench vddh_bench 0 {vddh}
vss vss 0 0
xretention vret vss retention_supply
* The current into the macro's VRET pin. The supply's own current is not the
* macro's: after an entry its decoupling returns the entry charge to the
* array for tens of microseconds.
vvret vret vret_pin 0
* VRET and the array supply near their levels, as a start for the operating point, which
* still steps gmin at some corners (doc/design_notes.md, Drowsy retention mode)
.nodeset v(vret)=0.4 v(xdut.vdda)={vdd}

xbench clk_src ce_in we_in a0_in a1_in a2_in a3_in d0_in d1_in d2_in d3_in d4_in d5_in d6_in d7_in d8_in d9_in d10_in d11_in d12_in d13_in d14_in d15_in
+ clk ce we a0 a1 a2 a3 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 vddh_bench vss harness
xdut clk ce we a0 a1 a2 a3 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 drowsy
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 vddl vddh vret_pin vss woonap

.csparam vdd={vdd}
.csparam vddh={vddh}

* The trapezoidal method rings the rail currents at its own step, so gear.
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
save i(vddl) i(vddh) i(vvret) v(vret) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
* Step cap 20 ns: with 50 ns the first read at fs 70 C left Q at its start
* value, since the latch resolved on too few time points.
tran 10n 78100n 0 20n

* CLK PARKED LOW
meas tran vddl_window1 avg i(vddl) from=10000n to=25000n
meas tran vddh_window1 avg i(vddh) from=10000n to=25000n
meas tran vddl_ripple1 pp i(vddl) from=10000n to=25000n
meas tran vddh_ripple1 pp i(vddh) from=10000n to=25000n

* CLK PARKED HIGH
meas tran vddl_window2 avg i(vddl) from=36000n to=50000n
meas tran vddh_window2 avg i(vddh) from=36000n to=50000n
meas tran vddl_ripple2 pp i(vddl) from=36000n to=50000n
meas tran vddh_ripple2 pp i(vddh) from=36000n to=50000n

let idd_window1_ua = -1e6 * (vddl_window1 + vddh_window1)
let idd_window2_ua = -1e6 * (vddl_window2 + vddh_window2)
let idd_ua = idd_window1_ua
if idd_window2_ua > idd_window1_ua
  let idd_ua = idd_window2_ua
end
* DROWSY
* From 5 us after entry, when VDDA has settled at VRET, to just before exit.
meas tran vddl_window3 avg i(vddl) from=61000n to=75900n
meas tran vddh_window3 avg i(vddh) from=61000n to=75900n
meas tran vret_window3 avg i(vvret) from=61000n to=75900n
meas tran vret_level3 avg v(vret) from=61000n to=75900n
let vddl_drowsy_nw = -1e9 * vdd * vddl_window3
let vddh_drowsy_nw = -1e9 * vddh * vddh_window3
let vret_drowsy_nw = 1e9 * vret_level3 * vret_window3
let drowsy_nw = vddl_drowsy_nw + vddh_drowsy_nw + vret_drowsy_nw
print drowsy_nw vddl_drowsy_nw vddh_drowsy_nw vret_drowsy_nw vret_level3

let vddl_pp_window1_ua = 1e6 * vddl_ripple1
let vddh_pp_window1_ua = 1e6 * vddh_ripple1
let vddl_pp_window2_ua = 1e6 * vddl_ripple2
let vddh_pp_window2_ua = 1e6 * vddh_ripple2
print idd_ua idd_window1_ua idd_window2_ua
print vddl_pp_window1_ua vddh_pp_window1_ua vddl_pp_window2_ua vddh_pp_window2_ua

* OUTPUTS FOR THE READS AFTER EACH PARK
linearize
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
wrdata standby.dat q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15
.endc
.end
