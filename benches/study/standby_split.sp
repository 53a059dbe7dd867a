standby split: the idle macro with a supply for every block, and the well and generator currents
* scripts/studies/standby_split.tcl writes the included files for each corner:
* hdr.spice (models), design.spice (leaf netlists, the blocks that are not
* split, harness and standby stimulus), split.spice (the macro and column with
* a rail for every block), probes.spice and sums.spice (device currents).
.include hdr.spice
.include design.spice
.include split.spice

* SUPPLIES
vddl_array vddl_array 0 {vdd}
vss_array vss_array 0 0
vddl_columns vddl_columns 0 {vdd}
vddh_columns vddh_columns 0 {vddh}
vddl_shifters vddl_shifters 0 {vdd}
vddh_shifters vddh_shifters 0 {vddh}
vddl_control vddl_control 0 {vdd}
vddh_control vddh_control 0 {vddh}
vddl_decoder vddl_decoder 0 {vdd}
vddh_decoder vddh_decoder 0 {vddh}
vddh_data vddh_data 0 {vddh}
vddh_bench vddh_bench 0 {vddh}
vss vss 0 0

xbench clk_src ce_in we_in a0_in a1_in a2_in a3_in d0_in d1_in d2_in d3_in d4_in d5_in d6_in d7_in d8_in d9_in d10_in d11_in d12_in d13_in d14_in d15_in
+ clk ce we a0 a1 a2 a3 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 vddh_bench vss harness
xdut clk ce we a0 a1 a2 a3 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 vss
+ vddh_columns vddh_control vddh_data vddh_decoder vddh_shifters
+ vddl_array vddl_columns vddl_control vddl_decoder vddl_shifters vss_array woonap_split

.csparam vdd={vdd}
.csparam vddh={vddh}

* The trapezoidal method rings on the VDDH rails at the simulator's own step.
* The default gmin of 1e-12 S across every junction passes about 0.3 pA a
* junction at 0 C, which is as much as the junctions themselves, so it is
* lowered to 1e-18 S. chgtol=1e-16 C as in the standby bench, whose reads
* before each window can leave a sense latch at its balance point without it.
.option klu method=gear gmin=1e-18 chgtol=1e-16

.control
set num_threads=1
save i(vddl_array) i(vss_array) i(vddl_columns) i(vddh_columns) i(vddl_shifters) i(vddh_shifters)
save i(vddl_control) i(vddh_control) i(vddl_decoder) i(vddh_decoder) i(vddh_data)
save v(xdut.vb)
.endc
.include probes.spice

* Nothing is kept before 10 us, which holds the device currents to the two
* standby windows of the standby bench: CLK parked low (10 to 25 us) and
* parked high (36 to 50 us), each after a read.
.control
tran 10n 50000n 10000n 50n
.endc
.include sums.spice

.control
compose starts values 10e-6 36e-6
compose stops values 25e-6 50e-6
let k = 0
foreach window low high
  let start = starts[k]
  let stop = stops[k]

  * RAILS
  meas tran vddl_array_{$window} avg i(vddl_array) from=$&start to=$&stop
  meas tran vss_array_{$window} avg i(vss_array) from=$&start to=$&stop
  meas tran vddl_columns_{$window} avg i(vddl_columns) from=$&start to=$&stop
  meas tran vddh_columns_{$window} avg i(vddh_columns) from=$&start to=$&stop
  meas tran vddl_shifters_{$window} avg i(vddl_shifters) from=$&start to=$&stop
  meas tran vddh_shifters_{$window} avg i(vddh_shifters) from=$&start to=$&stop
  meas tran vddl_control_{$window} avg i(vddl_control) from=$&start to=$&stop
  meas tran vddh_control_{$window} avg i(vddh_control) from=$&start to=$&stop
  meas tran vddl_decoder_{$window} avg i(vddl_decoder) from=$&start to=$&stop
  meas tran vddh_decoder_{$window} avg i(vddh_decoder) from=$&start to=$&stop
  meas tran vddh_data_{$window} avg i(vddh_data) from=$&start to=$&stop
  meas tran vb_{$window} avg v(xdut.vb) from=$&start to=$&stop

  * WELL AND GENERATOR CURRENTS
  meas tran pf_array_{$window} avg pf_array from=$&start to=$&stop
  meas tran nr_array_{$window} avg nr_array from=$&start to=$&stop
  meas tran nf_array_{$window} avg nf_array from=$&start to=$&stop
  meas tran pr_array_{$window} avg pr_array from=$&start to=$&stop
  meas tran pf_generator_{$window} avg pf_generator from=$&start to=$&stop
  meas tran nr_generator_{$window} avg nr_generator from=$&start to=$&stop
  meas tran nf_generator_{$window} avg nf_generator from=$&start to=$&stop
  meas tran pr_generator_{$window} avg pr_generator from=$&start to=$&stop
  meas tran ch_genp_{$window} avg ch_genp from=$&start to=$&stop
  meas tran ch_genn_{$window} avg ch_genn from=$&start to=$&stop
  meas tran dnw_{$window} avg dnw from=$&start to=$&stop

  * FIGURES IN NA
  * The precharge feeds the cells' pass-gate leakage through the bit lines,
  * so that share moves from the columns to the array's channels.
  let vddl_{$window}_na = -1e9 * (vddl_array_{$window} + vddl_columns_{$window} + vddl_shifters_{$window} + vddl_control_{$window} + vddl_decoder_{$window})
  let vddh_{$window}_na = -1e9 * (vddh_columns_{$window} + vddh_shifters_{$window} + vddh_control_{$window} + vddh_decoder_{$window} + vddh_data_{$window})
  let total_{$window}_na = vddl_{$window}_na + vddh_{$window}_na
  let array_{$window}_na = 1e9 * vss_array_{$window}
  let bitlines_{$window}_na = 1e9 * (vss_array_{$window} + vddl_array_{$window})
  let junctions_{$window}_na = 1e9 * (pf_array_{$window} + nr_array_{$window})
  let generators_{$window}_na = 1e9 * (ch_genp_{$window} + pf_generator_{$window} + nr_generator_{$window})
  let channels_{$window}_na = array_{$window}_na - junctions_{$window}_na - generators_{$window}_na
  let columns_vddl_{$window}_na = -1e9 * vddl_columns_{$window} - bitlines_{$window}_na
  let columns_vddh_{$window}_na = -1e9 * vddh_columns_{$window}
  let shifters_vddl_{$window}_na = -1e9 * vddl_shifters_{$window}
  let shifters_vddh_{$window}_na = -1e9 * vddh_shifters_{$window}
  let control_vddl_{$window}_na = -1e9 * vddl_control_{$window}
  let control_vddh_{$window}_na = -1e9 * vddh_control_{$window}
  let decoder_vddl_{$window}_na = -1e9 * vddl_decoder_{$window}
  let decoder_vddh_{$window}_na = -1e9 * vddh_decoder_{$window}
  let data_vddh_{$window}_na = -1e9 * vddh_data_{$window}
  let array_n_{$window}_na = 1e9 * nf_array_{$window}
  let gen_n_{$window}_na = 1e9 * (ch_genn_{$window} + nf_generator_{$window} + pr_generator_{$window})
  let reverse_{$window}_na = 1e9 * pr_array_{$window}
  let dnw_{$window}_na = 1e9 * dnw_{$window}
  let gen_channel_{$window}_na = 1e9 * ch_genp_{$window}
  let vb_{$window}_mv = 1e3 * vb_{$window}
  print total_{$window}_na vddl_{$window}_na vddh_{$window}_na vb_{$window}_mv
  print junctions_{$window}_na generators_{$window}_na gen_channel_{$window}_na channels_{$window}_na bitlines_{$window}_na
  print columns_vddl_{$window}_na columns_vddh_{$window}_na shifters_vddl_{$window}_na shifters_vddh_{$window}_na
  print control_vddl_{$window}_na control_vddh_{$window}_na decoder_vddl_{$window}_na decoder_vddh_{$window}_na data_vddh_{$window}_na
  print array_n_{$window}_na gen_n_{$window}_na reverse_{$window}_na dnw_{$window}_na
  let k = k + 1
end

* EMITTERS, junctions forward biased at the last point
let area_n_um2 = 1e12 * area_n
let perim_n_um = 1e6 * perim_n
let junctions_n = count_n
let area_p_um2 = 1e12 * area_p
let perim_p_um = 1e6 * perim_p
let junctions_p = count_p
print area_n_um2 perim_n_um junctions_n area_p_um2 perim_p_um junctions_p

* CHANNELS OF THE ARRAY'S OFF DEVICES at the last point
let channels_off_n_na = 1e9 * leak_n
let channels_off_p_na = 1e9 * leak_p
print channels_off_n_na channels_off_p_na
.endc
.end
