* ----------------------------------------------------------------------------
* aoi21.cdl: AND-OR-invert, six devices, placement test case
* ----------------------------------------------------------------------------
.SUBCKT aoi21 A1 A2 B Y VDD VSS
*.PININFO A1:I A2:I B:I Y:O VDD:B VSS:B
MP1 X A1 VDD VDD sg13_lv_pmos w=0.60u l=0.13u
MP2 X A2 VDD VDD sg13_lv_pmos w=0.60u l=0.13u
MP3 Y B X VDD sg13_lv_pmos w=0.60u l=0.13u
MN1 Y A1 W VSS sg13_lv_nmos w=0.30u l=0.13u
MN2 W A2 VSS VSS sg13_lv_nmos w=0.30u l=0.13u
MN3 Y B VSS VSS sg13_lv_nmos w=0.15u l=0.13u
.ENDS
