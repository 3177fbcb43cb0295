* ----------------------------------------------------------------------------
* oai211.cdl: OR-AND-invert with two single inputs, test case
* ----------------------------------------------------------------------------
.SUBCKT oai211 A1 A2 B C Y VDD VSS
*.PININFO A1:I A2:I B:I C:I Y:O VDD:B VSS:B
MP1 W A1 VDD VDD sg13_lv_pmos w=1.12u l=0.13u
MP2 Y A2 W VDD sg13_lv_pmos w=1.12u l=0.13u
MP3 Y B VDD VDD sg13_lv_pmos w=0.60u l=0.13u
MP4 Y C VDD VDD sg13_lv_pmos w=0.60u l=0.13u
MN1 X1 A1 VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MN2 X1 A2 VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MN3 X2 B X1 VSS sg13_lv_nmos w=0.74u l=0.13u
MN4 Y C X2 VSS sg13_lv_nmos w=0.74u l=0.13u
.ENDS
