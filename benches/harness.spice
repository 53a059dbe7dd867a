* Bench harness of the whole macro: clock buffer, input flip-flops launched on
* the falling edge of CLK, and one flip-flop D pin on every output.
.subckt harness CLK_SRC CE_IN WE_IN A0_IN A1_IN A2_IN A3_IN D0_IN D1_IN D2_IN D3_IN D4_IN D5_IN D6_IN D7_IN D8_IN D9_IN D10_IN D11_IN D12_IN D13_IN D14_IN D15_IN
+ CLK CE WE A0 A1 A2 A3 D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15
+ Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15 VDDH_BENCH VSS

* CLOCK
xclkbuf CLK_SRC VSS VSS VDDH_BENCH VDDH_BENCH CLK sky130_fd_sc_hd__clkbuf_4
xclkinv CLK VSS VSS VDDH_BENCH VDDH_BENCH CLK_FF sky130_fd_sc_hd__inv_2
xclkload CLK VSS VSS VDDH_BENCH VDDH_BENCH CLK_LOAD sky130_fd_sc_hd__buf_2

* INPUT FLIP-FLOPS
xff_ce CLK_FF CE_IN VSS VSS VDDH_BENCH VDDH_BENCH CE sky130_fd_sc_hd__dfxtp_1
xff_we CLK_FF WE_IN VSS VSS VDDH_BENCH VDDH_BENCH WE sky130_fd_sc_hd__dfxtp_1
xff_a0 CLK_FF A0_IN VSS VSS VDDH_BENCH VDDH_BENCH A0 sky130_fd_sc_hd__dfxtp_1
xff_a1 CLK_FF A1_IN VSS VSS VDDH_BENCH VDDH_BENCH A1 sky130_fd_sc_hd__dfxtp_1
xff_a2 CLK_FF A2_IN VSS VSS VDDH_BENCH VDDH_BENCH A2 sky130_fd_sc_hd__dfxtp_1
xff_a3 CLK_FF A3_IN VSS VSS VDDH_BENCH VDDH_BENCH A3 sky130_fd_sc_hd__dfxtp_1
xff_d0 CLK_FF D0_IN VSS VSS VDDH_BENCH VDDH_BENCH D0 sky130_fd_sc_hd__dfxtp_1
xff_d1 CLK_FF D1_IN VSS VSS VDDH_BENCH VDDH_BENCH D1 sky130_fd_sc_hd__dfxtp_1
xff_d2 CLK_FF D2_IN VSS VSS VDDH_BENCH VDDH_BENCH D2 sky130_fd_sc_hd__dfxtp_1
xff_d3 CLK_FF D3_IN VSS VSS VDDH_BENCH VDDH_BENCH D3 sky130_fd_sc_hd__dfxtp_1
xff_d4 CLK_FF D4_IN VSS VSS VDDH_BENCH VDDH_BENCH D4 sky130_fd_sc_hd__dfxtp_1
xff_d5 CLK_FF D5_IN VSS VSS VDDH_BENCH VDDH_BENCH D5 sky130_fd_sc_hd__dfxtp_1
xff_d6 CLK_FF D6_IN VSS VSS VDDH_BENCH VDDH_BENCH D6 sky130_fd_sc_hd__dfxtp_1
xff_d7 CLK_FF D7_IN VSS VSS VDDH_BENCH VDDH_BENCH D7 sky130_fd_sc_hd__dfxtp_1
xff_d8 CLK_FF D8_IN VSS VSS VDDH_BENCH VDDH_BENCH D8 sky130_fd_sc_hd__dfxtp_1
xff_d9 CLK_FF D9_IN VSS VSS VDDH_BENCH VDDH_BENCH D9 sky130_fd_sc_hd__dfxtp_1
xff_d10 CLK_FF D10_IN VSS VSS VDDH_BENCH VDDH_BENCH D10 sky130_fd_sc_hd__dfxtp_1
xff_d11 CLK_FF D11_IN VSS VSS VDDH_BENCH VDDH_BENCH D11 sky130_fd_sc_hd__dfxtp_1
xff_d12 CLK_FF D12_IN VSS VSS VDDH_BENCH VDDH_BENCH D12 sky130_fd_sc_hd__dfxtp_1
xff_d13 CLK_FF D13_IN VSS VSS VDDH_BENCH VDDH_BENCH D13 sky130_fd_sc_hd__dfxtp_1
xff_d14 CLK_FF D14_IN VSS VSS VDDH_BENCH VDDH_BENCH D14 sky130_fd_sc_hd__dfxtp_1
xff_d15 CLK_FF D15_IN VSS VSS VDDH_BENCH VDDH_BENCH D15 sky130_fd_sc_hd__dfxtp_1

* OUTPUT LOADS
xload0 CLK_LOAD Q0 VSS VSS VDDH_BENCH VDDH_BENCH QLOAD0 sky130_fd_sc_hd__dfxtp_1
xload1 CLK_LOAD Q1 VSS VSS VDDH_BENCH VDDH_BENCH QLOAD1 sky130_fd_sc_hd__dfxtp_1
xload2 CLK_LOAD Q2 VSS VSS VDDH_BENCH VDDH_BENCH QLOAD2 sky130_fd_sc_hd__dfxtp_1
xload3 CLK_LOAD Q3 VSS VSS VDDH_BENCH VDDH_BENCH QLOAD3 sky130_fd_sc_hd__dfxtp_1
xload4 CLK_LOAD Q4 VSS VSS VDDH_BENCH VDDH_BENCH QLOAD4 sky130_fd_sc_hd__dfxtp_1
xload5 CLK_LOAD Q5 VSS VSS VDDH_BENCH VDDH_BENCH QLOAD5 sky130_fd_sc_hd__dfxtp_1
xload6 CLK_LOAD Q6 VSS VSS VDDH_BENCH VDDH_BENCH QLOAD6 sky130_fd_sc_hd__dfxtp_1
xload7 CLK_LOAD Q7 VSS VSS VDDH_BENCH VDDH_BENCH QLOAD7 sky130_fd_sc_hd__dfxtp_1
xload8 CLK_LOAD Q8 VSS VSS VDDH_BENCH VDDH_BENCH QLOAD8 sky130_fd_sc_hd__dfxtp_1
xload9 CLK_LOAD Q9 VSS VSS VDDH_BENCH VDDH_BENCH QLOAD9 sky130_fd_sc_hd__dfxtp_1
xload10 CLK_LOAD Q10 VSS VSS VDDH_BENCH VDDH_BENCH QLOAD10 sky130_fd_sc_hd__dfxtp_1
xload11 CLK_LOAD Q11 VSS VSS VDDH_BENCH VDDH_BENCH QLOAD11 sky130_fd_sc_hd__dfxtp_1
xload12 CLK_LOAD Q12 VSS VSS VDDH_BENCH VDDH_BENCH QLOAD12 sky130_fd_sc_hd__dfxtp_1
xload13 CLK_LOAD Q13 VSS VSS VDDH_BENCH VDDH_BENCH QLOAD13 sky130_fd_sc_hd__dfxtp_1
xload14 CLK_LOAD Q14 VSS VSS VDDH_BENCH VDDH_BENCH QLOAD14 sky130_fd_sc_hd__dfxtp_1
xload15 CLK_LOAD Q15 VSS VSS VDDH_BENCH VDDH_BENCH QLOAD15 sky130_fd_sc_hd__dfxtp_1
.ends harness

* Retention supply of the bench. A retention regulator sources current and
* sinks none, so VRET is fed through a diode from 5 mV above the level; it
* drops 1 to 4 mV between the array's drowsy currents at tt and at fs 70 C,
* and sinks 1 nA at most. The decoupling is the one that the datasheet
* states: the entry charge at ff, 0.375 pC, over 10 mV, rounded up to 40 pF.
* An ideal source would absorb the charge of an overlapping switch sequence
* unseen. The diode's saturation current is held apart from temperature
* (eg=0, xti=0): with n=0.02 the kit's scaling made it a short at 70 C. So
* steep a diode sent the operating point into gmin stepping (up to minutes a
* run), so a 100 ohm switch across it closes VRET's loop for the operating
* point and opens 10 ns into the transient, long before any transition.
.subckt retention_supply VRET VSS level=0.4
vfeed feed VSS {level + 0.005}
dfeed feed VRET retention_diode
sstart feed VRET start VSS start_switch
vstart start VSS pwl(0 1 10n 1 11n 0)
cdecouple VRET VSS 40p
.model retention_diode d(is=1e-9 n=0.02 eg=0 xti=0)
.model start_switch sw vt=0.5 vh=0.1 ron=100 roff=1e15
.ends retention_supply
