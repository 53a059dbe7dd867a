drowsy: data held at VRET through drowsy mode, and the first reads after it
.include ../spice/control.spice
.include ../spice/row_decoder.spice
.include ../spice/column.spice
.include ../spice/array.spice
.include ../spice/well_junction.spice
.include harness.spice
.include ic/drowsy.spice

* SUPPLIES
* Zero-volt sources in series with each switch measure its own current.
vddl vddl 0 {vdd}
vddh vddh 0 {vddh}
vss vss 0 0
* The retention supply's level, also the cells' start level (ic/drowsy.spice)
.param vret=0.4
xretention vret vss retention_supply level={vret}
vactive vddl vddl_switch 0
vretain vret vret_switch 0

* INPUTS
* The macro starts in drowsy mode, so the operating point puts VB at its
* drowsy equilibrium. DROWSY falls at 1 us and rises again at 3 us, and the
* hold at VRET lasts to 23 us. A write to word 0 with the inverse of bit 0 is
* clocked at 13 us and must be blocked. Words 0 and 15 are read at 25 and
* 27 us, the first one period after DROWSY falls.
vdrowsy drowsy 0 pwl(0 {vddh} 1u {vddh} 1.001u 0 3u 0 3.001u {vddh} 23u {vddh} 23.001u 0)
vclk clk 0 pwl(0 0 13u 0 13.001u {vddh} 14u {vddh} 14.001u 0
+ 25u 0 25.001u {vddh} 26u {vddh} 26.001u 0 27u 0 27.001u {vddh} 28u {vddh} 28.001u 0)
vce ce 0 pwl(0 0 12u 0 12.001u {vddh} 14u {vddh} 14.001u 0 24u 0 24.001u {vddh} 28u {vddh} 28.001u 0)
vwe we 0 pwl(0 0 12u 0 12.001u {vddh} 14u {vddh} 14.001u 0)
va a 0 pwl(0 0 26u 0 26.001u {vddh} 28u {vddh} 28.001u 0)
vd0 d0 0 0

* CONTROL, DECODE AND SWITCHES
xcontrol clk ce we a a a a drowsy rbl dopen wlen pch wen rden write
+ a0t a0c a1t a1c a2t a2c a3t a3c pass hdr sae saed rst active retain vddl vddh vss control
xdecoder a0t a0c a1t a1c a2t a2c a3t a3c wlen rden write
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 rwl vddl vddh vss row_decoder
xswitch vdda vddl_switch vret_switch active retain vss supply_switch

* WIRE LOADS, AS IN THE MACRO
* The column lines keep their whole wire, though only one column's gates
* hang on them here.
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
cactive active vss 2f
cretain retain vss 2f
cdopen dopen vss 13f
cpch pch vss 12f
cwen wen vss 11f
cpass pass vss 11f
chdr hdr vss 11f
csae sae vss 11f
csaed saed vss 11f
crst rst vss 11f
cwd0 wd0 vss 2.5f
cwdb0 wdb0 vss 2.5f
cq0 q0 vss 5f

* ARRAY
xarray bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15
+ blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 rwl rbl rblb vdda vss vb array
xwell vb vss well_junction
xreplica_precharge rbl rblb pch vddl precharge

* COLUMN 0 AND THE OTHER COLUMNS' PRECHARGE
xdata0 d0 dopen wd0 wdb0 vddh vss input_latch
xcolumn0 bl0 blb0 pch wen wd0 wdb0 pass hdr sae saed rst q0 vddl vddh vss column
xpre1 bl1 blb1 pch vddl precharge
xpre2 bl2 blb2 pch vddl precharge
xpre3 bl3 blb3 pch vddl precharge
xpre4 bl4 blb4 pch vddl precharge
xpre5 bl5 blb5 pch vddl precharge
xpre6 bl6 blb6 pch vddl precharge
xpre7 bl7 blb7 pch vddl precharge
xpre8 bl8 blb8 pch vddl precharge
xpre9 bl9 blb9 pch vddl precharge
xpre10 bl10 blb10 pch vddl precharge
xpre11 bl11 blb11 pch vddl precharge
xpre12 bl12 blb12 pch vddl precharge
xpre13 bl13 blb13 pch vddl precharge
xpre14 bl14 blb14 pch vddl precharge
xpre15 bl15 blb15 pch vddl precharge

* Q0 starts low, the output latch holding a 0
.nodeset v(xcolumn0.dl)=0 v(xcolumn0.dlb)={vdd}
* The supplies near their levels, as a start for the operating point, which still
* steps gmin at some corners (doc/design_notes.md)
.nodeset v(vret)={vret} v(vdda)={vret}
.ic v(xcolumn0.dl)=0 v(xcolumn0.dlb)={vdd}

.csparam vdd={vdd}
.csparam vddh={vddh}

* STEP CONTROL
.include stimulus/drowsy_steps.spice
* Gear and chgtol=1e-16 C, as in the macro benches, for the sense latch.
.option klu method=gear chgtol=1e-16
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(clk) v(drowsy) v(q0) v(vdda) v(vret) v(vb) v(active) v(retain) i(vactive) i(vretain)
tran 10n 28.2u 0 100n

* Q HELD THROUGH DROWSY MODE
let half = vddh / 2
meas tran q_entry find v(q0) at=2.9u
meas tran q_held find v(q0) at=22.9u
let errors = (q_entry gt half) + (q_held gt half)

* FIRST READS AFTER WAKE-UP
* Word 0 holds 1 in bit 0 and word 15 holds 0.
meas tran q_read0 find v(q0) at=26.9u
meas tran q_read15 find v(q0) at=28.15u
let wake_errors = (q_read0 lt half) + (q_read15 gt half)
meas tran wake_access trig v(clk) val=half td=24.9u rise=1 targ v(q0) val=half td=24.9u rise=1
let wake_access_ns = 1e9 * wake_access

* VRET AT EACH TRANSITION
meas tran vret_before1 find v(vret) at=0.99u
meas tran vret_peak1 max v(vret) from=1u to=2u
meas tran vret_before2 find v(vret) at=2.99u
meas tran vret_peak2 max v(vret) from=3u to=4u
meas tran vret_before3 find v(vret) at=22.99u
meas tran vret_peak3 max v(vret) from=23u to=24u
let vret_rise_mv = 1000 * (vret_peak1 - vret_before1)
if vret_peak2 - vret_before2 > vret_rise_mv / 1000
  let vret_rise_mv = 1000 * (vret_peak2 - vret_before2)
end
if vret_peak3 - vret_before3 > vret_rise_mv / 1000
  let vret_rise_mv = 1000 * (vret_peak3 - vret_before3)
end

* SWITCH OVERLAP AND ENTRY CHARGE
* The smaller of the two switch currents is the current through both at once.
let active_current = abs(i(vactive))
let retain_current = abs(i(vretain))
let both = (active_current + retain_current - abs(active_current - retain_current)) / 2
meas tran overlap integ both from=0 to=28.2u
let overlap_pc = 1e12 * overlap
* The entry charge is what VDDA pushes into VRET after DROWSY rises; the
* array's own drowsy current out of VRET is left out of it.
let into_vret = (abs(i(vretain)) - i(vretain)) / 2
meas tran entry_charge integ into_vret from=3u to=4u
let entry_pc = 1e12 * entry_charge
meas tran vdda_active avg v(vdda) from=2u to=2.9u
let vdda_drop_mv = 1000 * (vdd - vdda_active)

print errors wake_errors wake_access_ns vret_rise_mv overlap_pc entry_pc vdda_drop_mv
print q_entry q_held q_read0 q_read15 vret_before2 vret_peak2

* WAVEFORMS
wrdata drowsy_supply.dat v(drowsy) v(active) v(retain) v(vdda) v(vret) v(vb)
linearize
.endc
.include probes/retention.spice
.control
wrdata retention.dat q0_0 qb0_0 q0_1 qb0_1 q0_2 qb0_2 q0_3 qb0_3 q0_4 qb0_4 q0_5 qb0_5 q0_6 qb0_6 q0_7 qb0_7 q0_8 qb0_8 q0_9 qb0_9 q0_10 qb0_10 q0_11 qb0_11 q0_12 qb0_12 q0_13 qb0_13 q0_14 qb0_14 q0_15 qb0_15 q1_0 qb1_0 q1_1 qb1_1 q1_2 qb1_2 q1_3 qb1_3 q1_4 qb1_4 q1_5 qb1_5 q1_6 qb1_6 q1_7 qb1_7 q1_8 qb1_8 q1_9 qb1_9 q1_10 qb1_10 q1_11 qb1_11 q1_12 qb1_12 q1_13 qb1_13 q1_14 qb1_14 q1_15 qb1_15 q2_0 qb2_0 q2_1 qb2_1 q2_2 qb2_2 q2_3 qb2_3 q2_4 qb2_4 q2_5 qb2_5 q2_6 qb2_6 q2_7 qb2_7 q2_8 qb2_8 q2_9 qb2_9 q2_10 qb2_10 q2_11 qb2_11 q2_12 qb2_12 q2_13 qb2_13 q2_14 qb2_14 q2_15 qb2_15 q3_0 qb3_0 q3_1 qb3_1 q3_2 qb3_2 q3_3 qb3_3 q3_4 qb3_4 q3_5 qb3_5 q3_6 qb3_6 q3_7 qb3_7 q3_8 qb3_8 q3_9 qb3_9 q3_10 qb3_10 q3_11 qb3_11 q3_12 qb3_12 q3_13 qb3_13 q3_14 qb3_14 q3_15 qb3_15 q4_0 qb4_0 q4_1 qb4_1 q4_2 qb4_2 q4_3 qb4_3 q4_4 qb4_4 q4_5 qb4_5 q4_6 qb4_6 q4_7 qb4_7 q4_8 qb4_8 q4_9 qb4_9 q4_10 qb4_10 q4_11 qb4_11 q4_12 qb4_12 q4_13 qb4_13 q4_14 qb4_14 q4_15 qb4_15 q5_0 qb5_0 q5_1 qb5_1 q5_2 qb5_2 q5_3 qb5_3 q5_4 qb5_4 q5_5 qb5_5 q5_6 qb5_6 q5_7 qb5_7 q5_8 qb5_8 q5_9 qb5_9 q5_10 qb5_10 q5_11 qb5_11 q5_12 qb5_12 q5_13 qb5_13 q5_14 qb5_14 q5_15 qb5_15 q6_0 qb6_0 q6_1 qb6_1 q6_2 qb6_2 q6_3 qb6_3 q6_4 qb6_4 q6_5 qb6_5 q6_6 qb6_6 q6_7 qb6_7 q6_8 qb6_8 q6_9 qb6_9 q6_10 qb6_10 q6_11 qb6_11 q6_12 qb6_12 q6_13 qb6_13 q6_14 qb6_14 q6_15 qb6_15 q7_0 qb7_0 q7_1 qb7_1 q7_2 qb7_2 q7_3 qb7_3 q7_4 qb7_4 q7_5 qb7_5 q7_6 qb7_6 q7_7 qb7_7 q7_8 qb7_8 q7_9 qb7_9 q7_10 qb7_10 q7_11 qb7_11 q7_12 qb7_12 q7_13 qb7_13 q7_14 qb7_14 q7_15 qb7_15 q8_0 qb8_0 q8_1 qb8_1 q8_2 qb8_2 q8_3 qb8_3 q8_4 qb8_4 q8_5 qb8_5 q8_6 qb8_6 q8_7 qb8_7 q8_8 qb8_8 q8_9 qb8_9 q8_10 qb8_10 q8_11 qb8_11 q8_12 qb8_12 q8_13 qb8_13 q8_14 qb8_14 q8_15 qb8_15 q9_0 qb9_0 q9_1 qb9_1 q9_2 qb9_2 q9_3 qb9_3 q9_4 qb9_4 q9_5 qb9_5 q9_6 qb9_6 q9_7 qb9_7 q9_8 qb9_8 q9_9 qb9_9 q9_10 qb9_10 q9_11 qb9_11 q9_12 qb9_12 q9_13 qb9_13 q9_14 qb9_14 q9_15 qb9_15 q10_0 qb10_0 q10_1 qb10_1 q10_2 qb10_2 q10_3 qb10_3 q10_4 qb10_4 q10_5 qb10_5 q10_6 qb10_6 q10_7 qb10_7 q10_8 qb10_8 q10_9 qb10_9 q10_10 qb10_10 q10_11 qb10_11 q10_12 qb10_12 q10_13 qb10_13 q10_14 qb10_14 q10_15 qb10_15 q11_0 qb11_0 q11_1 qb11_1 q11_2 qb11_2 q11_3 qb11_3 q11_4 qb11_4 q11_5 qb11_5 q11_6 qb11_6 q11_7 qb11_7 q11_8 qb11_8 q11_9 qb11_9 q11_10 qb11_10 q11_11 qb11_11 q11_12 qb11_12 q11_13 qb11_13 q11_14 qb11_14 q11_15 qb11_15 q12_0 qb12_0 q12_1 qb12_1 q12_2 qb12_2 q12_3 qb12_3 q12_4 qb12_4 q12_5 qb12_5 q12_6 qb12_6 q12_7 qb12_7 q12_8 qb12_8 q12_9 qb12_9 q12_10 qb12_10 q12_11 qb12_11 q12_12 qb12_12 q12_13 qb12_13 q12_14 qb12_14 q12_15 qb12_15 q13_0 qb13_0 q13_1 qb13_1 q13_2 qb13_2 q13_3 qb13_3 q13_4 qb13_4 q13_5 qb13_5 q13_6 qb13_6 q13_7 qb13_7 q13_8 qb13_8 q13_9 qb13_9 q13_10 qb13_10 q13_11 qb13_11 q13_12 qb13_12 q13_13 qb13_13 q13_14 qb13_14 q13_15 qb13_15 q14_0 qb14_0 q14_1 qb14_1 q14_2 qb14_2 q14_3 qb14_3 q14_4 qb14_4 q14_5 qb14_5 q14_6 qb14_6 q14_7 qb14_7 q14_8 qb14_8 q14_9 qb14_9 q14_10 qb14_10 q14_11 qb14_11 q14_12 qb14_12 q14_13 qb14_13 q14_14 qb14_14 q14_15 qb14_15 q15_0 qb15_0 q15_1 qb15_1 q15_2 qb15_2 q15_3 qb15_3 q15_4 qb15_4 q15_5 qb15_5 q15_6 qb15_6 q15_7 qb15_7 q15_8 qb15_8 q15_9 qb15_9 q15_10 qb15_10 q15_11 qb15_11 q15_12 qb15_12 q15_13 qb15_13 q15_14 qb15_14 q15_15 qb15_15
.endc
.end
