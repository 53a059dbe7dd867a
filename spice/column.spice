* Woonap column circuits
.subckt column BL BLB PCH WEN D DB PASS HDR SAE SAED RST Q VDDL VDDH VSS
Xprecharge BL BLB PCH VDDL precharge
Xwrite BL BLB WEN D DB VSS write_driver
Xsense BL BLB PASS HDR SAE SAED RST DL DLB VDDL VDDH VSS sense_amp
Xshift DL DLB Q VDDL VDDH VSS level_shifter
.ends
