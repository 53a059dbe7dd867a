.subckt woonap CLK CE WE A0 A1 A2 A3 D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15 DROWSY
+ Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15 VDDL VDDH VRET VSS

* CONTROL AND DECODE
* Control and decoder sit left of the array, the data latches and column
* circuits below it. Wire estimates at 0.1 fF/um on metal 1 or 2.
xcontrol CLK CE WE A0 A1 A2 A3 DROWSY RBL DOPEN WLEN PCH WEN RDEN WRITE
+ A0T A0C A1T A1C A2T A2C A3T A3C PASS HDR SAE SAED RST ACTIVE RETAIN VDDL VDDH VSS control
xdecoder A0T A0C A1T A1C A2T A2C A3T A3C WLEN RDEN WRITE
+ WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 RWL VDDL VDDH VSS row_decoder
CA0T A0T VSS 1.5f $ address latch to predecoders, 15 um
CA0C A0C VSS 1.5f
CA1T A1T VSS 1.5f
CA1C A1C VSS 1.5f
CA2T A2T VSS 1.5f
CA2C A2C VSS 1.5f
CA3T A3T VSS 1.5f
CA3C A3C VSS 1.5f
CWLEN WLEN VSS 1f  $ to the decoder's edge, 10 um; its run along the rows is in the decoder
CWRITE WRITE VSS 1f
CRDEN RDEN VSS 3f  $ to the replica wordline driver and the sense enable gate, 30 um

* ARRAY SUPPLY
* The switches sit at the left end of the array's supply bus, next to the
* control.
xswitch VDDA VDDL VRET ACTIVE RETAIN VSS supply_switch
CACTIVE ACTIVE VSS 2f $ control to the switches, 20 um
CRETAIN RETAIN VSS 2f

* ARRAY
xarray BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15
+ BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15
+ WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 RWL RBL RBLB VDDA VSS VB array
xwell VB VSS well_junction
xreplica_precharge RBL RBLB PCH VDDL precharge

* DATA INPUT LATCHES
* DOPEN runs from the control under all 16 data latches, 130 um.
CDOPEN DOPEN VSS 13f
xdata0 D0 DOPEN WD0 WDB0 VDDH VSS input_latch
xdata1 D1 DOPEN WD1 WDB1 VDDH VSS input_latch
xdata2 D2 DOPEN WD2 WDB2 VDDH VSS input_latch
xdata3 D3 DOPEN WD3 WDB3 VDDH VSS input_latch
xdata4 D4 DOPEN WD4 WDB4 VDDH VSS input_latch
xdata5 D5 DOPEN WD5 WDB5 VDDH VSS input_latch
xdata6 D6 DOPEN WD6 WDB6 VDDH VSS input_latch
xdata7 D7 DOPEN WD7 WDB7 VDDH VSS input_latch
xdata8 D8 DOPEN WD8 WDB8 VDDH VSS input_latch
xdata9 D9 DOPEN WD9 WDB9 VDDH VSS input_latch
xdata10 D10 DOPEN WD10 WDB10 VDDH VSS input_latch
xdata11 D11 DOPEN WD11 WDB11 VDDH VSS input_latch
xdata12 D12 DOPEN WD12 WDB12 VDDH VSS input_latch
xdata13 D13 DOPEN WD13 WDB13 VDDH VSS input_latch
xdata14 D14 DOPEN WD14 WDB14 VDDH VSS input_latch
xdata15 D15 DOPEN WD15 WDB15 VDDH VSS input_latch

* WRITE DATA LINES
* Each latch sits under its own column and drives its write driver through
* the column circuits' height, 25 um.
CWD0 WD0 VSS 2.5f
CWDB0 WDB0 VSS 2.5f
CWD1 WD1 VSS 2.5f
CWDB1 WDB1 VSS 2.5f
CWD2 WD2 VSS 2.5f
CWDB2 WDB2 VSS 2.5f
CWD3 WD3 VSS 2.5f
CWDB3 WDB3 VSS 2.5f
CWD4 WD4 VSS 2.5f
CWDB4 WDB4 VSS 2.5f
CWD5 WD5 VSS 2.5f
CWDB5 WDB5 VSS 2.5f
CWD6 WD6 VSS 2.5f
CWDB6 WDB6 VSS 2.5f
CWD7 WD7 VSS 2.5f
CWDB7 WDB7 VSS 2.5f
CWD8 WD8 VSS 2.5f
CWDB8 WDB8 VSS 2.5f
CWD9 WD9 VSS 2.5f
CWDB9 WDB9 VSS 2.5f
CWD10 WD10 VSS 2.5f
CWDB10 WDB10 VSS 2.5f
CWD11 WD11 VSS 2.5f
CWDB11 WDB11 VSS 2.5f
CWD12 WD12 VSS 2.5f
CWDB12 WDB12 VSS 2.5f
CWD13 WD13 VSS 2.5f
CWDB13 WDB13 VSS 2.5f
CWD14 WD14 VSS 2.5f
CWDB14 WDB14 VSS 2.5f
CWD15 WD15 VSS 2.5f
CWDB15 WDB15 VSS 2.5f

* COLUMNS
* The column lines run from the control or the sense enable gate across the
* 16 columns (103 um) and 7 um more to their drivers, 11 fF each. PCH also
* reaches the replica column's precharge, 120 um.
CPCH PCH VSS 12f
CWEN WEN VSS 11f
CPASS PASS VSS 11f
CHDR HDR VSS 11f
CSAE SAE VSS 11f
CSAED SAED VSS 11f
CRST RST VSS 11f
xcolumn0 BL0 BLB0 PCH WEN WD0 WDB0 PASS HDR SAE SAED RST Q0 VDDL VDDH VSS column
xcolumn1 BL1 BLB1 PCH WEN WD1 WDB1 PASS HDR SAE SAED RST Q1 VDDL VDDH VSS column
xcolumn2 BL2 BLB2 PCH WEN WD2 WDB2 PASS HDR SAE SAED RST Q2 VDDL VDDH VSS column
xcolumn3 BL3 BLB3 PCH WEN WD3 WDB3 PASS HDR SAE SAED RST Q3 VDDL VDDH VSS column
xcolumn4 BL4 BLB4 PCH WEN WD4 WDB4 PASS HDR SAE SAED RST Q4 VDDL VDDH VSS column
xcolumn5 BL5 BLB5 PCH WEN WD5 WDB5 PASS HDR SAE SAED RST Q5 VDDL VDDH VSS column
xcolumn6 BL6 BLB6 PCH WEN WD6 WDB6 PASS HDR SAE SAED RST Q6 VDDL VDDH VSS column
xcolumn7 BL7 BLB7 PCH WEN WD7 WDB7 PASS HDR SAE SAED RST Q7 VDDL VDDH VSS column
xcolumn8 BL8 BLB8 PCH WEN WD8 WDB8 PASS HDR SAE SAED RST Q8 VDDL VDDH VSS column
xcolumn9 BL9 BLB9 PCH WEN WD9 WDB9 PASS HDR SAE SAED RST Q9 VDDL VDDH VSS column
xcolumn10 BL10 BLB10 PCH WEN WD10 WDB10 PASS HDR SAE SAED RST Q10 VDDL VDDH VSS column
xcolumn11 BL11 BLB11 PCH WEN WD11 WDB11 PASS HDR SAE SAED RST Q11 VDDL VDDH VSS column
xcolumn12 BL12 BLB12 PCH WEN WD12 WDB12 PASS HDR SAE SAED RST Q12 VDDL VDDH VSS column
xcolumn13 BL13 BLB13 PCH WEN WD13 WDB13 PASS HDR SAE SAED RST Q13 VDDL VDDH VSS column
xcolumn14 BL14 BLB14 PCH WEN WD14 WDB14 PASS HDR SAE SAED RST Q14 VDDL VDDH VSS column
xcolumn15 BL15 BLB15 PCH WEN WD15 WDB15 PASS HDR SAE SAED RST Q15 VDDL VDDH VSS column
.ends woonap
