.subckt woonap CLK CE WE A0 A1 A2 A3 D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15
+ Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15 VDDL VDDH VSS

* CONTROL AND DECODE
xcontrol CLK CE WE A0 A1 A2 A3 RBL LOPEN WLEN PCH WEN RDEN WRITE
+ A0T A0C A1T A1C A2T A2C A3T A3C PASS HDR SAE SAED RST VDDL VDDH VSS control
xdecoder A0T A0C A1T A1C A2T A2C A3T A3C WLEN RDEN WRITE
+ WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 RWL VDDL VDDH VSS row_decoder

* ARRAY
xarray BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15
+ BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15
+ WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 RWL RBL RBLB VDDL VSS VB array
xwell VB VSS well_junction
xreplica_precharge RBL RBLB PCH VDDL precharge

* DATA INPUT LATCHES
xdata0 D0 LOPEN DL0 DLB0 VDDH VSS input_latch
xdata1 D1 LOPEN DL1 DLB1 VDDH VSS input_latch
xdata2 D2 LOPEN DL2 DLB2 VDDH VSS input_latch
xdata3 D3 LOPEN DL3 DLB3 VDDH VSS input_latch
xdata4 D4 LOPEN DL4 DLB4 VDDH VSS input_latch
xdata5 D5 LOPEN DL5 DLB5 VDDH VSS input_latch
xdata6 D6 LOPEN DL6 DLB6 VDDH VSS input_latch
xdata7 D7 LOPEN DL7 DLB7 VDDH VSS input_latch
xdata8 D8 LOPEN DL8 DLB8 VDDH VSS input_latch
xdata9 D9 LOPEN DL9 DLB9 VDDH VSS input_latch
xdata10 D10 LOPEN DL10 DLB10 VDDH VSS input_latch
xdata11 D11 LOPEN DL11 DLB11 VDDH VSS input_latch
xdata12 D12 LOPEN DL12 DLB12 VDDH VSS input_latch
xdata13 D13 LOPEN DL13 DLB13 VDDH VSS input_latch
xdata14 D14 LOPEN DL14 DLB14 VDDH VSS input_latch
xdata15 D15 LOPEN DL15 DLB15 VDDH VSS input_latch

* COLUMNS
xcolumn0 BL0 BLB0 PCH WEN DL0 DLB0 PASS HDR SAE SAED RST Q0 VDDL VDDH VSS column
xcolumn1 BL1 BLB1 PCH WEN DL1 DLB1 PASS HDR SAE SAED RST Q1 VDDL VDDH VSS column
xcolumn2 BL2 BLB2 PCH WEN DL2 DLB2 PASS HDR SAE SAED RST Q2 VDDL VDDH VSS column
xcolumn3 BL3 BLB3 PCH WEN DL3 DLB3 PASS HDR SAE SAED RST Q3 VDDL VDDH VSS column
xcolumn4 BL4 BLB4 PCH WEN DL4 DLB4 PASS HDR SAE SAED RST Q4 VDDL VDDH VSS column
xcolumn5 BL5 BLB5 PCH WEN DL5 DLB5 PASS HDR SAE SAED RST Q5 VDDL VDDH VSS column
xcolumn6 BL6 BLB6 PCH WEN DL6 DLB6 PASS HDR SAE SAED RST Q6 VDDL VDDH VSS column
xcolumn7 BL7 BLB7 PCH WEN DL7 DLB7 PASS HDR SAE SAED RST Q7 VDDL VDDH VSS column
xcolumn8 BL8 BLB8 PCH WEN DL8 DLB8 PASS HDR SAE SAED RST Q8 VDDL VDDH VSS column
xcolumn9 BL9 BLB9 PCH WEN DL9 DLB9 PASS HDR SAE SAED RST Q9 VDDL VDDH VSS column
xcolumn10 BL10 BLB10 PCH WEN DL10 DLB10 PASS HDR SAE SAED RST Q10 VDDL VDDH VSS column
xcolumn11 BL11 BLB11 PCH WEN DL11 DLB11 PASS HDR SAE SAED RST Q11 VDDL VDDH VSS column
xcolumn12 BL12 BLB12 PCH WEN DL12 DLB12 PASS HDR SAE SAED RST Q12 VDDL VDDH VSS column
xcolumn13 BL13 BLB13 PCH WEN DL13 DLB13 PASS HDR SAE SAED RST Q13 VDDL VDDH VSS column
xcolumn14 BL14 BLB14 PCH WEN DL14 DLB14 PASS HDR SAE SAED RST Q14 VDDL VDDH VSS column
xcolumn15 BL15 BLB15 PCH WEN DL15 DLB15 PASS HDR SAE SAED RST Q15 VDDL VDDH VSS column
.ends woonap
