* ----------------------------------------------------------------------------
* dly_se_x1.cdl: replica-tracking sense-enable delay, schematic
* ----------------------------------------------------------------------------
.SUBCKT dly_se_x1 GO PRE EN VDD VSS
*.PININFO GO:I PRE:I EN:O VDD:B VSS:B

* replica of the driver root stage
MPR R0 PRE VDD VDD sg13_lv_pmos w=0.75u l=0.13u
MNR R0 PRE VSS VSS sg13_lv_nmos w=0.15u l=0.13u

* replica chain, five stack devices
MNC1 R0 VDD C1 VSS sg13_lv_nmos w=0.15u l=0.13u
MNC2 C1 VDD C2 VSS sg13_lv_nmos w=0.15u l=0.13u
MNC3 C2 VDD C3 VSS sg13_lv_nmos w=0.15u l=0.13u
MNC4 C3 VDD C4 VSS sg13_lv_nmos w=0.15u l=0.13u
MNC5 C4 VDD FAR VSS sg13_lv_nmos w=0.15u l=0.13u

* far-end load and reset
* The load gate stands for the S node of the stack, so the detector sees the
* same ramp as the sense amplifier does.
MNL VSS FAR VSS VSS sg13_lv_nmos w=0.50u l=0.50u
MNF FAR PRE VSS VSS sg13_lv_nmos w=0.15u l=0.13u

* low-trip detector
* The pull-down length sets how the trip moves between the corners, because
* the reverse short-channel effect makes a long NMOS strong below threshold.
* At 0.5 um EN came relatively early at the 0.3 V corners, at 0.18 um late;
* at 0.25 um EN follows the setup differential by 58% to 118% of
* D_driver + D_PTN at all four corners (doc/cells/dly_se_x1.rst).
MPD1 DET FAR VDD VDD sg13_lv_pmos w=0.15u l=0.13u
MPD2 DET GO VDD VDD sg13_lv_pmos w=0.15u l=0.13u
MND1 DET FAR DX VSS sg13_lv_nmos w=0.60u l=0.25u
MND2 DX GO VSS VSS sg13_lv_nmos w=0.60u l=0.25u

* enable output
MPE EN DET VDD VDD sg13_lv_pmos w=0.30u l=0.13u
MNE EN DET VSS VSS sg13_lv_nmos w=0.15u l=0.13u
.ENDS
