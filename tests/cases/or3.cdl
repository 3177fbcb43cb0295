* ----------------------------------------------------------------------------
* or3.cdl: three-input OR, placement test case
* ----------------------------------------------------------------------------
.SUBCKT or3 A B C Y VDD VSS
*.PININFO A:I B:I C:I Y:O VDD:B VSS:B
MP1 X1 A VDD VDD sg13_lv_pmos w=1.00u l=0.13u
MP2 X2 B X1 VDD sg13_lv_pmos w=1.00u l=0.13u
MP3 Z C X2 VDD sg13_lv_pmos w=1.00u l=0.13u
MN1 Z A VSS VSS sg13_lv_nmos w=0.30u l=0.13u
MN2 Z B VSS VSS sg13_lv_nmos w=0.30u l=0.13u
MN3 Z C VSS VSS sg13_lv_nmos w=0.30u l=0.13u
MP4 Y Z VDD VDD sg13_lv_pmos w=1.12u l=0.13u
MN4 Y Z VSS VSS sg13_lv_nmos w=0.74u l=0.13u
.ENDS
