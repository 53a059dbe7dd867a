drowsy entry: the supply switches' sequence at drowsy entry and exit
.include ../spice/control.spice
.include ../spice/row_decoder.spice
.include ../spice/column.spice
.include ../spice/array.spice
.include ../spice/well_junction.spice
.include harness.spice
.include ic/retention.spice

* The circuit of the drowsy bench (benches/drowsy.sp), started active, with
* no access: only DROWSY moves. This bench holds the rows on the switch
* sequence, so that the planted overlap is judged on a short run.

* SUPPLIES
* Zero-volt sources in series with each switch measure its own current.
vddl vddl 0 {vdd}
vddh vddh 0 {vddh}
vss vss 0 0
* The retention supply's level
.param vret=0.4
xretention vret vss retention_supply level={vret}
vactive vddl vddl_switch 0
vretain vret vret_switch 0

* INPUTS
* DROWSY rises at 0.2 us and falls at 1.2 us, CE and CLK stay low.
vdrowsy drowsy 0 pwl(0 0 0.2u 0 0.201u {vddh} 1.2u {vddh} 1.201u 0)
vclk clk 0 0
vce ce 0 0
vwe we 0 0
va a 0 0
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
.nodeset v(vret)={vret} v(vdda)={vdd}
.ic v(xcolumn0.dl)=0 v(xcolumn0.dlb)={vdd}

.csparam vdd={vdd}
.csparam vddh={vddh}

* Gear and chgtol=1e-16 C, as in the drowsy bench.
.option klu method=gear chgtol=1e-16
.control
set num_threads=1
save v(drowsy) v(vdda) v(vret) v(active) v(retain) i(vactive) i(vretain)
tran 1n 1.5u 0 20n

* VRET AT EACH TRANSITION
meas tran vret_before1 find v(vret) at=0.199u
meas tran vret_peak1 max v(vret) from=0.2u to=1.2u
meas tran vret_before2 find v(vret) at=1.199u
meas tran vret_peak2 max v(vret) from=1.2u to=1.5u
let vret_rise_mv = 1000 * (vret_peak1 - vret_before1)
if vret_peak2 - vret_before2 > vret_rise_mv / 1000
  let vret_rise_mv = 1000 * (vret_peak2 - vret_before2)
end

* SWITCH OVERLAP AND ENTRY CHARGE
* The smaller of the two switch currents is the current through both at once.
let active_current = abs(i(vactive))
let retain_current = abs(i(vretain))
let both = (active_current + retain_current - abs(active_current - retain_current)) / 2
meas tran overlap integ both from=0 to=1.5u
let overlap_pc = 1e12 * overlap
* The entry charge is what VDDA pushes into VRET after DROWSY rises; the
* array's own drowsy current out of VRET is left out of it.
let into_vret = (abs(i(vretain)) - i(vretain)) / 2
meas tran entry_charge integ into_vret from=0.2u to=1.2u
let entry_pc = 1e12 * entry_charge
meas tran vdda_active avg v(vdda) from=0.1u to=0.199u
let vdda_drop_mv = 1000 * (vdd - vdda_active)
meas tran vdda_drowsy avg v(vdda) from=1.1u to=1.199u
meas tran vret_drowsy avg v(vret) from=1.1u to=1.199u
let vdda_retain_drop_mv = 1000 * (vret_drowsy - vdda_drowsy)

print vret_rise_mv overlap_pc entry_pc vdda_drop_mv vdda_retain_drop_mv
.endc
.end
