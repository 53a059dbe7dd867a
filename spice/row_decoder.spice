.subckt row_decoder A0T A0C A1T A1C A2T A2C A3T A3C WLEN RDEN WRITE
+ WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ RWL VDDL VDDH VSS

* PREDECODE A1:A0
XPL0N A0C A1C PL0B VDDH VSS nand2_h
XPL0I PL0B PL0 VDDH VSS inv_h
XPL1N A0T A1C PL1B VDDH VSS nand2_h
XPL1I PL1B PL1 VDDH VSS inv_h
XPL2N A0C A1T PL2B VDDH VSS nand2_h
XPL2I PL2B PL2 VDDH VSS inv_h
XPL3N A0T A1T PL3B VDDH VSS nand2_h
XPL3I PL3B PL3 VDDH VSS inv_h

* PREDECODE A3:A2
XPH0N A2C A3C PH0B VDDH VSS nand2_h
XPH0I PH0B PH0 VDDH VSS inv_h
XPH1N A2T A3C PH1B VDDH VSS nand2_h
XPH1I PH1B PH1 VDDH VSS inv_h
XPH2N A2C A3T PH2B VDDH VSS nand2_h
XPH2I PH2B PH2 VDDH VSS inv_h
XPH3N A2T A3T PH3B VDDH VSS nand2_h
XPH3I PH3B PH3 VDDH VSS inv_h

* ROW GATES
XRG0 WLEN PL0 PH0 WLB0 VDDH VSS nand3_h
XRG1 WLEN PL1 PH0 WLB1 VDDH VSS nand3_h
XRG2 WLEN PL2 PH0 WLB2 VDDH VSS nand3_h
XRG3 WLEN PL3 PH0 WLB3 VDDH VSS nand3_h
XRG4 WLEN PL0 PH1 WLB4 VDDH VSS nand3_h
XRG5 WLEN PL1 PH1 WLB5 VDDH VSS nand3_h
XRG6 WLEN PL2 PH1 WLB6 VDDH VSS nand3_h
XRG7 WLEN PL3 PH1 WLB7 VDDH VSS nand3_h
XRG8 WLEN PL0 PH2 WLB8 VDDH VSS nand3_h
XRG9 WLEN PL1 PH2 WLB9 VDDH VSS nand3_h
XRG10 WLEN PL2 PH2 WLB10 VDDH VSS nand3_h
XRG11 WLEN PL3 PH2 WLB11 VDDH VSS nand3_h
XRG12 WLEN PL0 PH3 WLB12 VDDH VSS nand3_h
XRG13 WLEN PL1 PH3 WLB13 VDDH VSS nand3_h
XRG14 WLEN PL2 PH3 WLB14 VDDH VSS nand3_h
XRG15 WLEN PL3 PH3 WLB15 VDDH VSS nand3_h

* WORDLINE DRIVERS
XWD0 WLB0 WL0 VWL VSS wl_driver
XWD1 WLB1 WL1 VWL VSS wl_driver
XWD2 WLB2 WL2 VWL VSS wl_driver
XWD3 WLB3 WL3 VWL VSS wl_driver
XWD4 WLB4 WL4 VWL VSS wl_driver
XWD5 WLB5 WL5 VWL VSS wl_driver
XWD6 WLB6 WL6 VWL VSS wl_driver
XWD7 WLB7 WL7 VWL VSS wl_driver
XWD8 WLB8 WL8 VWL VSS wl_driver
XWD9 WLB9 WL9 VWL VSS wl_driver
XWD10 WLB10 WL10 VWL VSS wl_driver
XWD11 WLB11 WL11 VWL VSS wl_driver
XWD12 WLB12 WL12 VWL VSS wl_driver
XWD13 WLB13 WL13 VWL VSS wl_driver
XWD14 WLB14 WL14 VWL VSS wl_driver
XWD15 WLB15 WL15 VWL VSS wl_driver

* REPLICA WORDLINE
XRWI RDEN RWLB VDDH VSS inv_h
XRWD RWLB RWL VWL VSS wl_driver
* RWL carries the load of a wordline, so that it rises as a wordline does
* and SAE waits for the read wordline at sf 0 C.
XRWLOAD RWL VSS rwl_load

* WORDLINE SUPPLY
XVWL WRITE VWL VDDL VDDH VSS vwl_switch

.ends row_decoder
