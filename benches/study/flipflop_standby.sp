flipflop standby: kit dfxtp_1 on VDDH holding a 0 and a 1 with CLK parked low and high
* scripts/studies/flipflop_standby.tcl writes hdr.spice (models of the corner) and
* flipflop.spice (the kit's netlist of the cell with the junction areas of
* its own layout) into each corner's folder.
.include hdr.spice
.include flipflop.spice

* SUPPLIES, one for each flip-flop
vdd_0_low vdd_0_low 0 {vddh}
vdd_1_low vdd_1_low 0 {vddh}
vdd_0_high vdd_0_high 0 {vddh}
vdd_1_high vdd_1_high 0 {vddh}
vss vss 0 0

* INPUTS
* D stays at the stored value. The clock edge at 1 us sets the state, so an
* operating point that failed over to a transient one cannot leave a wrong
* value. One clock returns low at 2 us and the other stays high.
vd0 d0 0 0
vd1 d1 0 {vddh}
vclk_low clk_low 0 pwl(0 0 1u 0 1.001u {vddh} 2u {vddh} 2.001u 0)
vclk_high clk_high 0 pwl(0 0 1u 0 1.001u {vddh})

* FLIP-FLOPS
x0_low clk_low d0 vss vss vdd_0_low vdd_0_low q0_low sky130_fd_sc_hd__dfxtp_1
x1_low clk_low d1 vss vss vdd_1_low vdd_1_low q1_low sky130_fd_sc_hd__dfxtp_1
x0_high clk_high d0 vss vss vdd_0_high vdd_0_high q0_high sky130_fd_sc_hd__dfxtp_1
x1_high clk_high d1 vss vss vdd_1_high vdd_1_high q1_high sky130_fd_sc_hd__dfxtp_1

.csparam vddh={vddh}

* The default gmin of 1e-12 S across every junction passes about 2 pA at
* 1.8 V, which is as much as a cell leaks at 0 C, so it is lowered.
.option method=gear gmin=1e-18

.control
set num_threads=1
save i(vdd_0_low) i(vdd_1_low) i(vdd_0_high) i(vdd_1_high)
save v(q0_low) v(q1_low) v(q0_high) v(q1_high)
tran 10n 20u 0 50n

* WINDOW, 18 us after the last clock edge
foreach clock low high
  foreach value 0 1
    meas tran i{$value}_{$clock} avg i(vdd_{$value}_{$clock}) from=5u to=20u
    meas tran q{$value}_{$clock}_v avg v(q{$value}_{$clock}) from=5u to=20u
  end
end

let i0_low_na = -1e9 * i0_low
let i1_low_na = -1e9 * i1_low
let i0_high_na = -1e9 * i0_high
let i1_high_na = -1e9 * i1_high
print i0_low_na i1_low_na i0_high_na i1_high_na
.endc
.end
