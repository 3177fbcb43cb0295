* ----------------------------------------------------------------------------
* or2.cdl: two-input OR, placement test case
* ----------------------------------------------------------------------------
.SUBCKT or2 A B Y VDD VSS
*.PININFO A:I B:I Y:O VDD:B VSS:B
MP1 X A VDD VDD sg13_lv_pmos w=0.84u l=0.13u
MP2 Z B X VDD sg13_lv_pmos w=0.84u l=0.13u
MN1 Z A VSS VSS sg13_lv_nmos w=0.30u l=0.13u
MN2 Z B VSS VSS sg13_lv_nmos w=0.30u l=0.13u
MP3 Y Z VDD VDD sg13_lv_pmos w=1.12u l=0.13u
MN3 Y Z VSS VSS sg13_lv_nmos w=0.74u l=0.13u
.ENDS
