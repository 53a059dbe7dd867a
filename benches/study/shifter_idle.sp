shifter idle: one level shifter holding Q at 0 and at 1 from VDDH, and one toggling for its delay
* scripts/studies/shifter_idle.tcl writes hdr.spice (models of the corner),
* design.spice (the leaf cells and the kit's standard cells), probes.spice
* (the drain current of every device of the two held shifters) and
* devices.spice (the means of those currents over the held window).
.include hdr.spice
.include design.spice

* SUPPLIES
* Each held shifter has a VDDH source of its own. The flip-flop loads and the
* toggling shifter share the bench's.
vddl vddl 0 {vdd}
vddh_zero vddh_zero 0 {vddh}
vddh_one vddh_one 0 {vddh}
vddh_bench vddh_bench 0 {vddh}
vss vss 0 0

* INPUTS
* The output latch holds DL and DLB at the rails between reads. The toggling
* shifter's inputs swap at 2 us and back at 4 us in 10 ns ramps.
vdl_zero dl_zero 0 0
vdlb_zero dlb_zero 0 {vdd}
vdl_one dl_one 0 {vdd}
vdlb_one dlb_one 0 0
vdl_edge dl_edge 0 pwl(0 0 2u 0 2.01u {vdd} 4u {vdd} 4.01u 0)
vdlb_edge dlb_edge 0 pwl(0 {vdd} 2u {vdd} 2.01u 0 4u 0 4.01u {vdd})

* SHIFTERS, each with a flip-flop D pin and the wire loads of spice/column.spice
xzero dl_zero dlb_zero q_zero pull_zero level_zero vddl vddh_zero vss level_shifter
xone dl_one dlb_one q_one pull_one level_one vddl vddh_one vss level_shifter
xedge dl_edge dlb_edge q_edge pull_edge level_edge vddl vddh_bench vss level_shifter
xload_zero vss q_zero vss vss vddh_bench vddh_bench qload_zero sky130_fd_sc_hd__dfxtp_1
xload_one vss q_one vss vss vddh_bench vddh_bench qload_one sky130_fd_sc_hd__dfxtp_1
xload_edge vss q_edge vss vss vddh_bench vddh_bench qload_edge sky130_fd_sc_hd__dfxtp_1
cdl_zero dl_zero vss 1f
cdlb_zero dlb_zero vss 1f
cpull_zero pull_zero vss 0.5f
clevel_zero level_zero vss 0.5f
cq_zero q_zero vss 2f
cdl_one dl_one vss 1f
cdlb_one dlb_one vss 1f
cpull_one pull_one vss 0.5f
clevel_one level_one vss 0.5f
cq_one q_one vss 2f
cdl_edge dl_edge vss 1f
cdlb_edge dlb_edge vss 1f
cpull_edge pull_edge vss 0.5f
clevel_edge level_edge vss 0.5f
cq_edge q_edge vss 2f

* START
.ic v(q_zero)=0 v(level_zero)=0 v(pull_zero)={vddh} v(xzero.levelb)={vddh}
.ic v(q_one)={vddh} v(level_one)={vddh} v(pull_one)=0 v(xone.levelb)=0
.ic v(q_edge)=0 v(level_edge)=0 v(pull_edge)={vddh} v(xedge.levelb)={vddh}

.csparam vdd={vdd}
.csparam vddh={vddh}

* Gear, because a VDDH rail current rings at the simulator's step under the
* trapezoidal method. The default gmin of 1e-12 S passes about 2 pA at 1.8 V,
* which is a fair share of a held shifter's current at 0 C, so it is lowered.
.option method=gear gmin=1e-18 chgtol=1e-16

.control
set num_threads=1
save i(vddh_zero) i(vddh_one) v(dl_edge) v(dlb_edge) v(q_edge)
save v(level_zero) v(level_one) v(pull_zero) v(pull_one) v(q_zero) v(q_one)
save v(xzero.mirror) v(xone.mirror)
.endc
.include probes.spice

.control
tran 1n 20u 0 5n
.endc
.include devices.spice

.control

* HELD STATES, from 10 us
meas tran i_zero avg i(vddh_zero) from=10u to=20u
meas tran i_one avg i(vddh_one) from=10u to=20u
let idle_zero_na = -1e9 * i_zero
let idle_one_na = -1e9 * i_one
meas tran level_zero_v find v(level_zero) at=20u
meas tran level_one_v find v(level_one) at=20u
meas tran pull_zero_v find v(pull_zero) at=20u
meas tran pull_one_v find v(pull_one) at=20u
meas tran mirror_zero_v find v(xzero.mirror) at=20u
meas tran mirror_one_v find v(xone.mirror) at=20u
meas tran q_zero_v find v(q_zero) at=20u
meas tran q_one_v find v(q_one) at=20u
print idle_zero_na idle_one_na

* DELAY, from the crossing of DL and DLB to Q at VDDH/2
let half_vddh = vddh / 2
meas tran t_in_rise when v(dl_edge)=v(dlb_edge) cross=1
meas tran t_in_fall when v(dl_edge)=v(dlb_edge) cross=2
meas tran t_q_rise when v(q_edge)=$&half_vddh rise=1
meas tran t_q_fall when v(q_edge)=$&half_vddh fall=1
let rise_ns = 1e9 * (t_q_rise - t_in_rise)
let fall_ns = 1e9 * (t_q_fall - t_in_fall)
print rise_ns fall_ns
.endc
.end
