* Woonap column circuits
.subckt column BL BLB PCH WEN D DB SAE SAEN Q VDDL VDDH VSS
Xprecharge BL BLB PCH VDDL precharge
Xwrite BL BLB WEN D DB VSS write_driver
Xsense BL BLB SAE SAEN DL DLB VDDL VSS sense_amp
Xshift DL DLB Q VDDL VDDH VSS level_shifter
.ends
