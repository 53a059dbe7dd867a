.subckt control CLK CE WE A0 A1 A2 A3 DROWSY RBL DOPEN WLEN PCH WEN RDEN WRITE
+ A0T A0C A1T A1C A2T A2C A3T A3C PASS HDR SAE SAED RST ACTIVE RETAIN VDDL VDDH VSS

* CLOCK BUFFER AND DELAY LINE
XCLK1 CLK CLKB VDDH VSS inv_h
XCLK2 CLKB CLKI VDDH VSS inv_h
XDEL1 CLKI CLKD1 VDDH VSS delay_h
XDEL2 CLKD1 CLKD2 VDDH VSS delay_h
* Wire estimates at 0.1 fF/um. The block is about 20 by 30 um, so a local
* net is 5 um and CLKI, which reaches every gate group, 20 um.
CCLKB CLKB VSS 0.5f
CCLKI CLKI VSS 2f
CCLKD1 CLKD1 VSS 1f
CCLKD2 CLKD2 VSS 1f

* INPUT LATCHES
* CE reaches its latch only while DROWSY is low, so a clock edge in drowsy
* mode starts no access.
XCEG1 CE CEB VDDH VSS inv_h
XCEG2 CEB DROWSY CEG VDDH VSS nor2_h
XLCE CEG LOPEN CEL CELB VDDH VSS input_latch
CCEB CEB VSS 0.5f
CCEG CEG VSS 0.5f
XLWE WE LOPEN WEL WELB VDDH VSS input_latch
XLA0 A0 LOPEN A0T A0C VDDH VSS input_latch
XLA1 A1 LOPEN A1T A1C VDDH VSS input_latch
XLA2 A2 LOPEN A2T A2C VDDH VSS input_latch
XLA3 A3 LOPEN A3T A3C VDDH VSS input_latch
CCEL CEL VSS 0.5f
CCELB CELB VSS 1f $ to the wordline enable and precharge gates, 10 um
CWEL WEL VSS 1f
CWELB WELB VSS 0.5f

* LATCH OPENING
* The latches reopen only after CLKD2 falls, so new inputs reach the decoder
* after the wordline is off and precharge has started.
XLOP1 CLKI CLKD2 LOPENI VDDH VSS nor2_h
XLOP2 LOPENI LOPENB VDDH VSS inv_h
XLOP3 LOPENB LOPEN VDDH VSS inv4_h
CLOPENI LOPENI VSS 0.5f
CLOPENB LOPENB VSS 0.5f
CLOPEN LOPEN VSS 2f $ to the six control latches, 20 um

* DATA LATCH OPENING
* The data latches open only ahead of a write, so a read does not swing
* their opening line and its 16 latches.
XDOP1 LOPEN WEL DOPENB VDDH VSS nand2_h
XDOP2 DOPENB DOPEN VDDH VSS inv4_h
CDOPENB DOPENB VSS 0.5f

* WORDLINE ENABLE
XWLE1 CLKD1 CLKI CEL WLENB VDDH VSS nand3_h
XWLE2 WLENB WLEN VDDH VSS inv_h
CWLENB WLENB VSS 0.5f

* PRECHARGE
* PCH stays low in a cycle with CE low, so the bitlines and RBL never float.
XPCH1 CLKI CLKD1 CLKNOR VDDH VSS nor2_h
XPCH2 CLKNOR CELB PCHI VDDH VSS nor2_h
XPCH3 PCHI PCHB VDDH VSS inv_h
XPCH4 PCHB PCH VDDH VSS inv4_h
CCLKNOR CLKNOR VSS 0.5f
CPCHI PCHI VSS 0.5f
CPCHB PCHB VSS 0.5f

* WRITE AND READ ENABLES
* WRITE follows PCH rather than the latched WE alone, so VWL is at VDDH only
* during a write access. Unselected drivers' lvt PMOS leak at VGS = 0 while it is.
XWR1 PCH WEL WRITEB VDDH VSS nand2_h
XWR2 WRITEB WRITE VDDH VSS inv_h
XWEN1 WLEN WEL WENB VDDH VSS nand2_h
XWEN2 WENB WEN VDDH VSS inv4_h
XRD1 WLEN WELB RDENB VDDH VSS nand2_h
XRD2 RDENB RDEN VDDH VSS inv_h
CWRITEB WRITEB VSS 0.5f
CWENB WENB VSS 0.5f
CRDENB RDENB VSS 0.5f

* SENSE ENABLE
XSAE RBL RDEN PASS HDR SAE SAED RST VDDL VDDH VSS sae_gate

* ARRAY SUPPLY SWITCHES
* Break before make: a switch's gate rises only after the other gate has
* fallen and a delay stage (5 ns or more) has passed, because the retention
* rail cannot sink the current that both switches on at once would drive.
XSWD DROWSY DROWSYB VDDH VSS inv_h
XACT1 DROWSY RETAIND ACTIVEI VDDH VSS nor2_h
XACT2 ACTIVEI ACTIVEB VDDH VSS inv_h
XACT3 ACTIVEB ACTIVE VDDH VSS inv4_h
XRET1 DROWSYB ACTIVED RETAINI VDDH VSS nor2_h
XRET2 RETAINI RETAINB VDDH VSS inv_h
XRET3 RETAINB RETAIN VDDH VSS inv4_h
XACTD ACTIVE ACTIVED VDDH VSS delay_h
XRETD RETAIN RETAIND VDDH VSS delay_h
CDROWSYB DROWSYB VSS 0.5f
CACTIVEI ACTIVEI VSS 0.5f
CACTIVEB ACTIVEB VSS 0.5f
CACTIVED ACTIVED VSS 0.5f
CRETAINI RETAINI VSS 0.5f
CRETAINB RETAINB VSS 0.5f
CRETAIND RETAIND VSS 0.5f

.ends control
