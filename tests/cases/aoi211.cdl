* ----------------------------------------------------------------------------
* aoi211.cdl: AND-OR-invert with two single inputs, test case
* ----------------------------------------------------------------------------
.SUBCKT aoi211 A1 A2 B C Y VDD VSS
*.PININFO A1:I A2:I B:I C:I Y:O VDD:B VSS:B
MP1 X1 A1 VDD VDD sg13_lv_pmos w=1.12u l=0.13u
MP2 X1 A2 VDD VDD sg13_lv_pmos w=1.12u l=0.13u
MP3 X2 B X1 VDD sg13_lv_pmos w=1.12u l=0.13u
MP4 Y C X2 VDD sg13_lv_pmos w=1.12u l=0.13u
MN1 Y A1 W VSS sg13_lv_nmos w=0.74u l=0.13u
MN2 W A2 VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MN3 Y B VSS VSS sg13_lv_nmos w=0.42u l=0.13u
MN4 Y C VSS VSS sg13_lv_nmos w=0.42u l=0.13u
.ENDS
