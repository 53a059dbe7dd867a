* Woonap column circuits
.subckt column BL BLB PCH WEN D DB PASS HDR SAE SAED RST Q VDDL VDDH VSS
Xprecharge BL BLB PCH VDDL precharge
Xwrite BL BLB WEN D DB VSS write_driver
Xsense BL BLB PASS HDR SAE SAED RST DL DLB SL SR VDDL VDDH VSS sense_amp
Xshift DL DLB Q PULL LEVEL VDDL VDDH VSS level_shifter

* WIRE LOADS
* Estimates at 0.1 fF/um on metal 1 or 2 for the column slice at the array's
* 6.44 um pitch. The gates and drains on each net are in the leaves.
CSL SL VSS 1f       $ pass gate to latch and output latch gates, 10 um
CSR SR VSS 1f       $ mirror of SL
CDL DL VSS 1f       $ output latch to shifter input, 10 um
CDLB DLB VSS 1f     $ mirror of DL
CPULL PULL VSS 0.5f $ shifter's cross-coupled node, 5 um
CLEVEL LEVEL VSS 0.5f
CQ Q VSS 2f         $ shifter output to the macro's pin, 20 um
.ends
