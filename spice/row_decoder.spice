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

* PREDECODE LINES
* Wire estimates at 0.1 fF/um. The predecode lines and WLEN run along the
* 16 row gates, 30 um of rows at the array's 1.7 um pitch and its straps.
CPL0 PL0 VSS 3f
CPL1 PL1 VSS 3f
CPL2 PL2 VSS 3f
CPL3 PL3 VSS 3f
CPH0 PH0 VSS 3f
CPH1 PH1 VSS 3f
CPH2 PH2 VSS 3f
CPH3 PH3 VSS 3f
CPL0B PL0B VSS 0.5f
CPL1B PL1B VSS 0.5f
CPL2B PL2B VSS 0.5f
CPL3B PL3B VSS 0.5f
CPH0B PH0B VSS 0.5f
CPH1B PH1B VSS 0.5f
CPH2B PH2B VSS 0.5f
CPH3B PH3B VSS 0.5f
CWLEN WLEN VSS 3f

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
* WLB: each row gate sits beside its driver, 3 um.
CWLB0 WLB0 VSS 0.3f
CWLB1 WLB1 VSS 0.3f
CWLB2 WLB2 VSS 0.3f
CWLB3 WLB3 VSS 0.3f
CWLB4 WLB4 VSS 0.3f
CWLB5 WLB5 VSS 0.3f
CWLB6 WLB6 VSS 0.3f
CWLB7 WLB7 VSS 0.3f
CWLB8 WLB8 VSS 0.3f
CWLB9 WLB9 VSS 0.3f
CWLB10 WLB10 VSS 0.3f
CWLB11 WLB11 VSS 0.3f
CWLB12 WLB12 VSS 0.3f
CWLB13 WLB13 VSS 0.3f
CWLB14 WLB14 VSS 0.3f
CWLB15 WLB15 VSS 0.3f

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
CRWLB RWLB VSS 0.3f
* RWL carries the load of a wordline, so that it rises as a wordline does
* and SAE waits for the read wordline at sf 0 C.
XRWLOAD RWL VSS rwl_load

* WORDLINE SUPPLY
XVWL WRITE VWL VDDL VDDH VSS vwl_switch
CVWL VWL VSS 3.5f $ along the 17 drivers, 35 um

.ends row_decoder
