macro: whole macro writes and reads its pattern
.include ../spice/woonap.spice
.include ../spice/control.spice
.include ../spice/row_decoder.spice
.include ../spice/column.spice
.include ../spice/array.spice
.include stimulus/macro.spice

* SUPPLIES
* The macro's rails are apart from the bench's own flip-flops and clock buffer.
vddl vddl 0 {vdd}
vddh vddh 0 {vddh}
vddh_bench vddh_bench 0 {vddh}
vss vss 0 0

* CLOCK
xclkbuf clk_src vss vss vddh_bench vddh_bench clk sky130_fd_sc_hd__clkbuf_4
xclkinv clk vss vss vddh_bench vddh_bench clk_ff sky130_fd_sc_hd__inv_2
xclkload clk vss vss vddh_bench vddh_bench clk_buf sky130_fd_sc_hd__buf_2

* INPUT FLIP-FLOPS, launched on the falling edge of CLK
xff_ce clk_ff ce_in vss vss vddh_bench vddh_bench ce sky130_fd_sc_hd__dfxtp_1
xff_we clk_ff we_in vss vss vddh_bench vddh_bench we sky130_fd_sc_hd__dfxtp_1
xff_a0 clk_ff a0_in vss vss vddh_bench vddh_bench a0 sky130_fd_sc_hd__dfxtp_1
xff_a1 clk_ff a1_in vss vss vddh_bench vddh_bench a1 sky130_fd_sc_hd__dfxtp_1
xff_a2 clk_ff a2_in vss vss vddh_bench vddh_bench a2 sky130_fd_sc_hd__dfxtp_1
xff_a3 clk_ff a3_in vss vss vddh_bench vddh_bench a3 sky130_fd_sc_hd__dfxtp_1
xff_d0 clk_ff d0_in vss vss vddh_bench vddh_bench d0 sky130_fd_sc_hd__dfxtp_1
xff_d1 clk_ff d1_in vss vss vddh_bench vddh_bench d1 sky130_fd_sc_hd__dfxtp_1
xff_d2 clk_ff d2_in vss vss vddh_bench vddh_bench d2 sky130_fd_sc_hd__dfxtp_1
xff_d3 clk_ff d3_in vss vss vddh_bench vddh_bench d3 sky130_fd_sc_hd__dfxtp_1
xff_d4 clk_ff d4_in vss vss vddh_bench vddh_bench d4 sky130_fd_sc_hd__dfxtp_1
xff_d5 clk_ff d5_in vss vss vddh_bench vddh_bench d5 sky130_fd_sc_hd__dfxtp_1
xff_d6 clk_ff d6_in vss vss vddh_bench vddh_bench d6 sky130_fd_sc_hd__dfxtp_1
xff_d7 clk_ff d7_in vss vss vddh_bench vddh_bench d7 sky130_fd_sc_hd__dfxtp_1
xff_d8 clk_ff d8_in vss vss vddh_bench vddh_bench d8 sky130_fd_sc_hd__dfxtp_1
xff_d9 clk_ff d9_in vss vss vddh_bench vddh_bench d9 sky130_fd_sc_hd__dfxtp_1
xff_d10 clk_ff d10_in vss vss vddh_bench vddh_bench d10 sky130_fd_sc_hd__dfxtp_1
xff_d11 clk_ff d11_in vss vss vddh_bench vddh_bench d11 sky130_fd_sc_hd__dfxtp_1
xff_d12 clk_ff d12_in vss vss vddh_bench vddh_bench d12 sky130_fd_sc_hd__dfxtp_1
xff_d13 clk_ff d13_in vss vss vddh_bench vddh_bench d13 sky130_fd_sc_hd__dfxtp_1
xff_d14 clk_ff d14_in vss vss vddh_bench vddh_bench d14 sky130_fd_sc_hd__dfxtp_1
xff_d15 clk_ff d15_in vss vss vddh_bench vddh_bench d15 sky130_fd_sc_hd__dfxtp_1
.ic v(xff_ce.a_891_413#)=0
.ic v(xff_we.a_891_413#)=0
.ic v(xff_a0.a_891_413#)=0
.ic v(xff_a1.a_891_413#)=0
.ic v(xff_a2.a_891_413#)=0
.ic v(xff_a3.a_891_413#)=0
.ic v(xff_d0.a_891_413#)=0
.ic v(xff_d1.a_891_413#)=0
.ic v(xff_d2.a_891_413#)=0
.ic v(xff_d3.a_891_413#)=0
.ic v(xff_d4.a_891_413#)=0
.ic v(xff_d5.a_891_413#)=0
.ic v(xff_d6.a_891_413#)=0
.ic v(xff_d7.a_891_413#)=0
.ic v(xff_d8.a_891_413#)=0
.ic v(xff_d9.a_891_413#)=0
.ic v(xff_d10.a_891_413#)=0
.ic v(xff_d11.a_891_413#)=0
.ic v(xff_d12.a_891_413#)=0
.ic v(xff_d13.a_891_413#)=0
.ic v(xff_d14.a_891_413#)=0
.ic v(xff_d15.a_891_413#)=0

* MACRO
xdut clk ce we a0 a1 a2 a3 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 vddl vddh vss woonap

* OUTPUT LOADS, one flip-flop D pin each
xload0 clk_buf q0 vss vss vddh_bench vddh_bench qload0 sky130_fd_sc_hd__dfxtp_1
xload1 clk_buf q1 vss vss vddh_bench vddh_bench qload1 sky130_fd_sc_hd__dfxtp_1
xload2 clk_buf q2 vss vss vddh_bench vddh_bench qload2 sky130_fd_sc_hd__dfxtp_1
xload3 clk_buf q3 vss vss vddh_bench vddh_bench qload3 sky130_fd_sc_hd__dfxtp_1
xload4 clk_buf q4 vss vss vddh_bench vddh_bench qload4 sky130_fd_sc_hd__dfxtp_1
xload5 clk_buf q5 vss vss vddh_bench vddh_bench qload5 sky130_fd_sc_hd__dfxtp_1
xload6 clk_buf q6 vss vss vddh_bench vddh_bench qload6 sky130_fd_sc_hd__dfxtp_1
xload7 clk_buf q7 vss vss vddh_bench vddh_bench qload7 sky130_fd_sc_hd__dfxtp_1
xload8 clk_buf q8 vss vss vddh_bench vddh_bench qload8 sky130_fd_sc_hd__dfxtp_1
xload9 clk_buf q9 vss vss vddh_bench vddh_bench qload9 sky130_fd_sc_hd__dfxtp_1
xload10 clk_buf q10 vss vss vddh_bench vddh_bench qload10 sky130_fd_sc_hd__dfxtp_1
xload11 clk_buf q11 vss vss vddh_bench vddh_bench qload11 sky130_fd_sc_hd__dfxtp_1
xload12 clk_buf q12 vss vss vddh_bench vddh_bench qload12 sky130_fd_sc_hd__dfxtp_1
xload13 clk_buf q13 vss vss vddh_bench vddh_bench qload13 sky130_fd_sc_hd__dfxtp_1
xload14 clk_buf q14 vss vss vddh_bench vddh_bench qload14 sky130_fd_sc_hd__dfxtp_1
xload15 clk_buf q15 vss vss vddh_bench vddh_bench qload15 sky130_fd_sc_hd__dfxtp_1

.csparam vdd={vdd}
.csparam vddh={vddh}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(clk) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15) v(xdut.wl0) v(xdut.wl15) v(xdut.xarray.xr0c0.q) v(xdut.xarray.xr0c1.q) v(xdut.xarray.xr0c2.q) v(xdut.xarray.xr0c3.q) v(xdut.xarray.xr0c4.q) v(xdut.xarray.xr0c5.q) v(xdut.xarray.xr0c6.q) v(xdut.xarray.xr0c7.q) v(xdut.xarray.xr0c8.q) v(xdut.xarray.xr0c9.q) v(xdut.xarray.xr0c10.q) v(xdut.xarray.xr0c11.q) v(xdut.xarray.xr0c12.q) v(xdut.xarray.xr0c13.q) v(xdut.xarray.xr0c14.q) v(xdut.xarray.xr0c15.q) v(xdut.xarray.xr15c0.q) v(xdut.xarray.xr15c1.q) v(xdut.xarray.xr15c2.q) v(xdut.xarray.xr15c3.q) v(xdut.xarray.xr15c4.q) v(xdut.xarray.xr15c5.q) v(xdut.xarray.xr15c6.q) v(xdut.xarray.xr15c7.q) v(xdut.xarray.xr15c8.q) v(xdut.xarray.xr15c9.q) v(xdut.xarray.xr15c10.q) v(xdut.xarray.xr15c11.q) v(xdut.xarray.xr15c12.q) v(xdut.xarray.xr15c13.q) v(xdut.xarray.xr15c14.q) v(xdut.xarray.xr15c15.q)
tran 1n 20100n
linearize
let clk = v(clk)
let wl0 = v(xdut.wl0)
let wl15 = v(xdut.wl15)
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
let n0_0 = v(xdut.xarray.xr0c0.q)
let n0_1 = v(xdut.xarray.xr0c1.q)
let n0_2 = v(xdut.xarray.xr0c2.q)
let n0_3 = v(xdut.xarray.xr0c3.q)
let n0_4 = v(xdut.xarray.xr0c4.q)
let n0_5 = v(xdut.xarray.xr0c5.q)
let n0_6 = v(xdut.xarray.xr0c6.q)
let n0_7 = v(xdut.xarray.xr0c7.q)
let n0_8 = v(xdut.xarray.xr0c8.q)
let n0_9 = v(xdut.xarray.xr0c9.q)
let n0_10 = v(xdut.xarray.xr0c10.q)
let n0_11 = v(xdut.xarray.xr0c11.q)
let n0_12 = v(xdut.xarray.xr0c12.q)
let n0_13 = v(xdut.xarray.xr0c13.q)
let n0_14 = v(xdut.xarray.xr0c14.q)
let n0_15 = v(xdut.xarray.xr0c15.q)
let n15_0 = v(xdut.xarray.xr15c0.q)
let n15_1 = v(xdut.xarray.xr15c1.q)
let n15_2 = v(xdut.xarray.xr15c2.q)
let n15_3 = v(xdut.xarray.xr15c3.q)
let n15_4 = v(xdut.xarray.xr15c4.q)
let n15_5 = v(xdut.xarray.xr15c5.q)
let n15_6 = v(xdut.xarray.xr15c6.q)
let n15_7 = v(xdut.xarray.xr15c7.q)
let n15_8 = v(xdut.xarray.xr15c8.q)
let n15_9 = v(xdut.xarray.xr15c9.q)
let n15_10 = v(xdut.xarray.xr15c10.q)
let n15_11 = v(xdut.xarray.xr15c11.q)
let n15_12 = v(xdut.xarray.xr15c12.q)
let n15_13 = v(xdut.xarray.xr15c13.q)
let n15_14 = v(xdut.xarray.xr15c14.q)
let n15_15 = v(xdut.xarray.xr15c15.q)
wrdata macro.dat clk q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 wl0 wl15 n0_0 n0_1 n0_2 n0_3 n0_4 n0_5 n0_6 n0_7 n0_8 n0_9 n0_10 n0_11 n0_12 n0_13 n0_14 n0_15 n15_0 n15_1 n15_2 n15_3 n15_4 n15_5 n15_6 n15_7 n15_8 n15_9 n15_10 n15_11 n15_12 n15_13 n15_14 n15_15
.endc
.end
