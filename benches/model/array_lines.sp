* model: read current and capacitance of the drawn array's lines
* Every line of the array is held by a source, which is also its ammeter.
* Column 0 carries its column circuits and RBL the sense enable gate, so
* their capacitance is counted. The cells start from .ic values, since an
* operating point may leave them balanced between their two states.
*   50-350 ns  BL0 and RBL fall by 100 mV and rise back, and WL0 rises and
*              falls, at 0.67 V/us: capacitance from the difference of the
*              two ramps' currents, in which the leakage cancels. The ramps
*              are about as slow as a read's split, since the sense
*              amplifier's nodes follow the bitline through its pass gates.
*   380 ns     WL0 and RWL rise to VDDL: read currents from 430 to 460 ns
*   480 ns     RBL falls to VDDL/2: replica current from 530 to 560 ns
*   580 ns     RBL falls to VDDL/4: replica current from 630 to 660 ns

* SUPPLIES
vddl vddl 0 {vdd}
vddh vddh 0 {vddh}
vss vss 0 0

* LINES
vbl0 bl0 0 pwl(0 {vdd} 50n {vdd} 200n {vdd - 0.1} 350n {vdd})
vbl1 bl1 0 {vdd}
vbl2 bl2 0 {vdd}
vbl3 bl3 0 {vdd}
vbl4 bl4 0 {vdd}
vbl5 bl5 0 {vdd}
vbl6 bl6 0 {vdd}
vbl7 bl7 0 {vdd}
vbl8 bl8 0 {vdd}
vbl9 bl9 0 {vdd}
vbl10 bl10 0 {vdd}
vbl11 bl11 0 {vdd}
vbl12 bl12 0 {vdd}
vbl13 bl13 0 {vdd}
vbl14 bl14 0 {vdd}
vbl15 bl15 0 {vdd}
vblb0 blb0 0 {vdd}
vblb1 blb1 0 {vdd}
vblb2 blb2 0 {vdd}
vblb3 blb3 0 {vdd}
vblb4 blb4 0 {vdd}
vblb5 blb5 0 {vdd}
vblb6 blb6 0 {vdd}
vblb7 blb7 0 {vdd}
vblb8 blb8 0 {vdd}
vblb9 blb9 0 {vdd}
vblb10 blb10 0 {vdd}
vblb11 blb11 0 {vdd}
vblb12 blb12 0 {vdd}
vblb13 blb13 0 {vdd}
vblb14 blb14 0 {vdd}
vblb15 blb15 0 {vdd}
vrbl rbl 0 pwl(0 {vdd} 50n {vdd} 200n {vdd - 0.1} 350n {vdd} 480n {vdd} 485n {vdd / 2}
+ 580n {vdd / 2} 585n {vdd / 4})
vrblb rblb 0 {vdd}
vwl0 wl0 0 pwl(0 0 50n 0 200n 0.1 350n 0 380n 0 385n {vdd})
vrwl rwl 0 pwl(0 0 380n 0 385n {vdd})

* ARRAY
xarray bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15
+ blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15
+ wl0 vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss rwl rbl rblb vddl vss vb array
xwell vb vss well_junction

* LOADS OF THE LINES
* Precharge off and sense pass gates on, as during the split.
xcolumn0 bl0 blb0 vddh vss vss vss vddh vddh vss vss vss q0 vddl vddh vss column
xreplica_precharge rbl rblb vddh vddl precharge
xsae rbl vddh pass_idle hdr_idle sae_idle saed_idle rst_idle vddl vddh vss sae_gate

* WORDLINE DRIVER
* One driver with its input low, its output held at half swing.
xwd vss wd vddl vss wl_driver
vwd wd 0 {vdd / 2}

.option klu method=gear
.control
set num_threads=1
tran 1n 660n 0 10n

* WELLS AND DRIVER
meas tran vb find v(vb) at=660n
meas tran drive_wl avg i(vwd) from=20n to=50n
let i_wl = abs(drive_wl)
print i_wl

* CAPACITANCE
* The wordline's own driver is left off, so that no channel current mixes in.
* WL0 shares only a few fF of overlap with the bitlines of column 0, under
* 1% of each line.
meas tran down_bl avg i(vbl0) from=60n to=200n
meas tran down_rbl avg i(vrbl) from=60n to=200n
meas tran rise_wl avg i(vwl0) from=60n to=200n
meas tran up_bl avg i(vbl0) from=210n to=350n
meas tran up_rbl avg i(vrbl) from=210n to=350n
meas tran fall_wl avg i(vwl0) from=210n to=350n
meas tran base_bl avg i(vbl0) from=30n to=50n
let c_bl = (down_bl - up_bl) / (2 * 0.1 / 150n)
let c_rbl = (down_rbl - up_rbl) / (2 * 0.1 / 150n)
let c_wl = (fall_wl - rise_wl) / (2 * 0.1 / 150n)
print c_bl c_rbl c_wl

* BITLINE CONDUCTANCE TO VDDL
* Off PMOS of the sense amplifier and precharge on VDDL feed the bitline once
* it falls, against the cell. The mean of the two ramps' currents is the
* current at 50 mV below VDDL.
let g_bl = ((down_bl + up_bl) / 2 - base_bl) / 0.05
print g_bl

* READ CURRENT, word 0 and RWL at VDDL
* The cell drives whichever bitline its stored 0 faces, and the bench takes
* the larger of the two, so the read does not depend on the start values.
meas tran read_bl0 avg i(vbl0) from=430n to=460n
meas tran read_blb0 avg i(vblb0) from=430n to=460n
meas tran read_bl1 avg i(vbl1) from=430n to=460n
meas tran read_blb1 avg i(vblb1) from=430n to=460n
meas tran read_bl2 avg i(vbl2) from=430n to=460n
meas tran read_blb2 avg i(vblb2) from=430n to=460n
meas tran read_bl3 avg i(vbl3) from=430n to=460n
meas tran read_blb3 avg i(vblb3) from=430n to=460n
meas tran read_bl4 avg i(vbl4) from=430n to=460n
meas tran read_blb4 avg i(vblb4) from=430n to=460n
meas tran read_bl5 avg i(vbl5) from=430n to=460n
meas tran read_blb5 avg i(vblb5) from=430n to=460n
meas tran read_bl6 avg i(vbl6) from=430n to=460n
meas tran read_blb6 avg i(vblb6) from=430n to=460n
meas tran read_bl7 avg i(vbl7) from=430n to=460n
meas tran read_blb7 avg i(vblb7) from=430n to=460n
meas tran read_bl8 avg i(vbl8) from=430n to=460n
meas tran read_blb8 avg i(vblb8) from=430n to=460n
meas tran read_bl9 avg i(vbl9) from=430n to=460n
meas tran read_blb9 avg i(vblb9) from=430n to=460n
meas tran read_bl10 avg i(vbl10) from=430n to=460n
meas tran read_blb10 avg i(vblb10) from=430n to=460n
meas tran read_bl11 avg i(vbl11) from=430n to=460n
meas tran read_blb11 avg i(vblb11) from=430n to=460n
meas tran read_bl12 avg i(vbl12) from=430n to=460n
meas tran read_blb12 avg i(vblb12) from=430n to=460n
meas tran read_bl13 avg i(vbl13) from=430n to=460n
meas tran read_blb13 avg i(vblb13) from=430n to=460n
meas tran read_bl14 avg i(vbl14) from=430n to=460n
meas tran read_blb14 avg i(vblb14) from=430n to=460n
meas tran read_bl15 avg i(vbl15) from=430n to=460n
meas tran read_blb15 avg i(vblb15) from=430n to=460n
meas tran read_rbl avg i(vrbl) from=430n to=460n
let i_bl0 = -read_bl0
let i_blb0 = -read_blb0
let i_bl1 = -read_bl1
let i_blb1 = -read_blb1
let i_bl2 = -read_bl2
let i_blb2 = -read_blb2
let i_bl3 = -read_bl3
let i_blb3 = -read_blb3
let i_bl4 = -read_bl4
let i_blb4 = -read_blb4
let i_bl5 = -read_bl5
let i_blb5 = -read_blb5
let i_bl6 = -read_bl6
let i_blb6 = -read_blb6
let i_bl7 = -read_bl7
let i_blb7 = -read_blb7
let i_bl8 = -read_bl8
let i_blb8 = -read_blb8
let i_bl9 = -read_bl9
let i_blb9 = -read_blb9
let i_bl10 = -read_bl10
let i_blb10 = -read_blb10
let i_bl11 = -read_bl11
let i_blb11 = -read_blb11
let i_bl12 = -read_bl12
let i_blb12 = -read_blb12
let i_bl13 = -read_bl13
let i_blb13 = -read_blb13
let i_bl14 = -read_bl14
let i_blb14 = -read_blb14
let i_bl15 = -read_bl15
let i_blb15 = -read_blb15
let i_rbl = -read_rbl
print i_bl0 i_bl1 i_bl2 i_bl3 i_bl4 i_bl5 i_bl6 i_bl7 i_bl8 i_bl9 i_bl10 i_bl11 i_bl12 i_bl13 i_bl14 i_bl15
print i_blb0 i_blb1 i_blb2 i_blb3 i_blb4 i_blb5 i_blb6 i_blb7 i_blb8 i_blb9 i_blb10 i_blb11 i_blb12 i_blb13 i_blb14 i_blb15
print i_rbl

* REPLICA CURRENT AT HALF AND QUARTER SWING
* The replica cells pass less current as RBL falls.
meas tran read_rbl_half avg i(vrbl) from=530n to=560n
let i_rbl_half = -read_rbl_half
print i_rbl_half
meas tran read_rbl_quarter avg i(vrbl) from=630n to=660n
let i_rbl_quarter = -read_rbl_quarter
print i_rbl_quarter
.endc
