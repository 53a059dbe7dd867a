* model: delays of the read path's logic, detector, sense amplifier and shifter
* The Tcl bench passes rbl_slope, rbl_slope_half and rbl_slope_quarter (V/s),
* the rates at which the array's replica cells pull RBL down from VDDL,
* VDDL/2 and VDDL/4.
* The clock rises at 200 ns. RBL ramps down from 300 ns, once RDEN is up at
* every corner. Each sense amplifier sees its split from 250 ns.

* SUPPLIES
vddl vddl 0 {vdd}
vddh vddh 0 {vddh}
vss vss 0 0

* CLOCK AND INPUTS, through kit buffers
vclk clk_src 0 pwl(0 0 200n 0 201n {vddh} 1200n {vddh} 1201n 0)
xclkbuf clk_src vss vss vddh vddh clk sky130_fd_sc_hd__clkbuf_4
xceb vddh vss vss vddh vddh ce sky130_fd_sc_hd__buf_2
xweb vss vss vss vddh vddh we sky130_fd_sc_hd__buf_2
xa0b vss vss vss vddh vddh a0 sky130_fd_sc_hd__buf_2
xa1b vss vss vss vddh vddh a1 sky130_fd_sc_hd__buf_2
xa2b vss vss vss vddh vddh a2 sky130_fd_sc_hd__buf_2
xa3b vss vss vss vddh vddh a3 sky130_fd_sc_hd__buf_2

* PRECHARGE KICK
* A line of RBL's capacitance behind its own precharge device rises above
* VDDL when PCH cuts the device off, as RBL does before the replica pulls.
xkick_precharge kick kick_bar pch vddl precharge
ckick kick vss {c_rbl}
ckick_bar kick_bar vss {c_rbl}

* REPLICA BITLINE, falling at the replica cells' rate
vrbl rbl 0 pwl(0 {vdd} 300n {vdd} {300n + vdd / 2 / rbl_slope} {vdd / 2}
+ {300n + vdd / 2 / rbl_slope + vdd / 4 / rbl_slope_half} {vdd / 4}
+ {300n + vdd / 2 / rbl_slope + vdd / 4 / rbl_slope_half + vdd / 4 / rbl_slope_quarter} 0)

* CONTROL AND DECODER
* Wordlines carry the drawn array's wordline capacitance.
* DROWSY is held low; ACTIVE and RETAIN carry the wire to the supply
* switches, as in spice/woonap.spice.
xcontrol clk ce we a0 a1 a2 a3 vss rbl dopen wlen pch wen rden write
+ a0t a0c a1t a1c a2t a2c a3t a3c pass hdr sae saed rst active retain vddl vddh vss control
cactive active vss 2f
cretain retain vss 2f
xdecoder a0t a0c a1t a1c a2t a2c a3t a3c wlen rden write
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 rwl vddl vddh vss row_decoder
cwl0 wl0 vss {c_wl}
cwl1 wl1 vss {c_wl}
cwl2 wl2 vss {c_wl}
cwl3 wl3 vss {c_wl}
cwl4 wl4 vss {c_wl}
cwl5 wl5 vss {c_wl}
cwl6 wl6 vss {c_wl}
cwl7 wl7 vss {c_wl}
cwl8 wl8 vss {c_wl}
cwl9 wl9 vss {c_wl}
cwl10 wl10 vss {c_wl}
cwl11 wl11 vss {c_wl}
cwl12 wl12 vss {c_wl}
cwl13 wl13 vss {c_wl}
cwl14 wl14 vss {c_wl}
cwl15 wl15 vss {c_wl}

* SENSE AMPLIFIERS, two splits, each read both ways
vhigh bl_high 0 {vdd}
vsmall bl_small 0 pwl(0 {vdd} 250n {vdd} 270n {vdd - split_small})
vlarge bl_large 0 pwl(0 {vdd} 250n {vdd} 270n {vdd - split_large})
xsense_small_rise bl_high bl_small pass hdr sae saed rst dl1 dlb1 sl1 sr1 vddl vddh vss sense_amp
xsense_small_fall bl_small bl_high pass hdr sae saed rst dl2 dlb2 sl2 sr2 vddl vddh vss sense_amp
xsense_large_rise bl_high bl_large pass hdr sae saed rst dl3 dlb3 sl3 sr3 vddl vddh vss sense_amp
xsense_large_fall bl_large bl_high pass hdr sae saed rst dl4 dlb4 sl4 sr4 vddl vddh vss sense_amp

* LEVEL SHIFTERS, each with one flip-flop D pin
xshift1 dl1 dlb1 q1 pull1 level1 vddl vddh vss level_shifter
xshift2 dl2 dlb2 q2 pull2 level2 vddl vddh vss level_shifter
xshift3 dl3 dlb3 q3 pull3 level3 vddl vddh vss level_shifter
xshift4 dl4 dlb4 q4 pull4 level4 vddl vddh vss level_shifter
xload1 vss q1 vss vss vddh vddh qload1 sky130_fd_sc_hd__dfxtp_1
xload2 vss q2 vss vss vddh vddh qload2 sky130_fd_sc_hd__dfxtp_1
xload3 vss q3 vss vss vddh vddh qload3 sky130_fd_sc_hd__dfxtp_1
xload4 vss q4 vss vss vddh vddh qload4 sky130_fd_sc_hd__dfxtp_1

* WIRE LOADS, as in spice/column.spice and spice/woonap.spice
csl1 sl1 vss 1f
csr1 sr1 vss 1f
cdl1 dl1 vss 1f
cdlb1 dlb1 vss 1f
cpull1 pull1 vss 0.5f
clevel1 level1 vss 0.5f
cq1 q1 vss 2f
csl2 sl2 vss 1f
csr2 sr2 vss 1f
cdl2 dl2 vss 1f
cdlb2 dlb2 vss 1f
cpull2 pull2 vss 0.5f
clevel2 level2 vss 0.5f
cq2 q2 vss 2f
csl3 sl3 vss 1f
csr3 sr3 vss 1f
cdl3 dl3 vss 1f
cdlb3 dlb3 vss 1f
cpull3 pull3 vss 0.5f
clevel3 level3 vss 0.5f
cq3 q3 vss 2f
csl4 sl4 vss 1f
csr4 sr4 vss 1f
cdl4 dl4 vss 1f
cdlb4 dlb4 vss 1f
cpull4 pull4 vss 0.5f
clevel4 level4 vss 0.5f
cq4 q4 vss 2f
ca0t a0t vss 1.5f
ca0c a0c vss 1.5f
ca1t a1t vss 1.5f
ca1c a1c vss 1.5f
ca2t a2t vss 1.5f
ca2c a2c vss 1.5f
ca3t a3t vss 1.5f
ca3c a3c vss 1.5f
cwlen wlen vss 1f
cwrite write vss 1f
crden rden vss 3f
cdopen dopen vss 13f
cpch pch vss 12f
cwen wen vss 11f
cpass pass vss 11f
chdr hdr vss 11f
csae sae vss 11f
csaed saed vss 11f
crst rst vss 11f

* DETECTOR TRIP
* A second gate with RDEN low holds its dynamic node at VDDH, so its
* detector is static and its trip is read in DC.
vdet rbl_det 0 {vdd}
xdetector rbl_det vss pass_det hdr_det sae_det saed_det rst_det vddl vddh vss sae_gate

* START
* Each latch starts against the value that its split will set.
.ic v(dl1)=0 v(dlb1)={vdd} v(dl2)={vdd} v(dlb2)=0
.ic v(dl3)=0 v(dlb3)={vdd} v(dl4)={vdd} v(dlb4)=0

.csparam vdd={vdd}
.csparam vddh={vddh}
* chgtol as in the macro bench, so that no step crosses a regeneration
.option klu method=gear chgtol=1e-16
.control
set num_threads=1
let half_vdd = vdd / 2
let half_vddh = vddh / 2

dc vdet 0 $&vdd 1m
meas dc v_trip find v(rbl_det) when v(xdetector.rblb)=$&half_vdd
set trip = $&v_trip

tran 0.5n 1200n 0 2n
meas tran t_clk when v(clk)=$&half_vddh rise=1
meas tran kick_top max v(kick) from=200n to=300n
let v_kick = kick_top - vdd
meas tran t_wlb when v(xdecoder.wlb0)=$&half_vddh fall=1
let t_logic = t_wlb - t_clk
let wl_full = 0.9 * vdd
* A wordline that is not within 10% of VDDL when the clock falls again has
* no settling time in the window. t_settle is then the window after the
* clock edge (998 ns), a lower bound to which the model adds the rest of
* the read, and wl_settled = 0 says so.
meas tran wl_end find v(wl0) at=1199n
if wl_end ge wl_full
  meas tran t_wl_full when v(wl0)=$&wl_full rise=1
  let wl_settled = 1
else
  let t_wl_full = 1199n
  let wl_settled = 0
end
let t_settle = t_wl_full - t_clk
meas tran t_rbl_trip when v(rbl)=$trip fall=1
meas tran t_sae when v(sae)=$&half_vddh rise=1
meas tran t_saed when v(saed)=$&half_vddh rise=1
let t_sae_gate = t_sae - t_rbl_trip
let t_enable = t_saed - t_sae
* Regeneration: the winning sense node half VDDH above the losing one
let d1 = v(sl1) - v(sr1)
let d2 = v(sr2) - v(sl2)
let d3 = v(sl3) - v(sr3)
let d4 = v(sr4) - v(sl4)
meas tran t_res1 when d1=$&half_vddh rise=1
meas tran t_res2 when d2=$&half_vddh rise=1
meas tran t_res3 when d3=$&half_vddh rise=1
meas tran t_res4 when d4=$&half_vddh rise=1
let regen_small_rise = t_res1 - t_sae
let regen_small_fall = t_res2 - t_sae
let regen_large_rise = t_res3 - t_sae
let regen_large_fall = t_res4 - t_sae
* The latch's outputs cross where the shifter's input pair is balanced.
meas tran t_dl1 when v(dl1)=v(dlb1) cross=1
meas tran t_dl2 when v(dl2)=v(dlb2) cross=1
meas tran t_dl3 when v(dl3)=v(dlb3) cross=1
meas tran t_dl4 when v(dl4)=v(dlb4) cross=1
meas tran t_q1 when v(q1)=$&half_vddh rise=1
meas tran t_q2 when v(q2)=$&half_vddh fall=1
meas tran t_q3 when v(q3)=$&half_vddh rise=1
meas tran t_q4 when v(q4)=$&half_vddh fall=1
let sense_small_rise = t_dl1 - t_sae
let sense_small_fall = t_dl2 - t_sae
let sense_large_rise = t_dl3 - t_sae
let sense_large_fall = t_dl4 - t_sae
let shift_rise = t_q3 - t_dl3
let shift_fall = t_q4 - t_dl4
print t_logic t_settle wl_settled t_sae_gate t_enable v_kick
print regen_small_rise regen_small_fall regen_large_rise regen_large_fall
print sense_small_rise sense_small_fall sense_large_rise sense_large_fall
print shift_rise shift_fall
.endc
