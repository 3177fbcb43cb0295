* ----------------------------------------------------------------------------
* and3.cdl: three-input AND, placement test case
* ----------------------------------------------------------------------------
.SUBCKT and3 A B C Y VDD VSS
*.PININFO A:I B:I C:I Y:O VDD:B VSS:B
MP1 Z A VDD VDD sg13_lv_pmos w=0.42u l=0.13u
MP2 Z B VDD VDD sg13_lv_pmos w=0.42u l=0.13u
MP3 Z C VDD VDD sg13_lv_pmos w=0.42u l=0.13u
MN1 Z A X1 VSS sg13_lv_nmos w=0.56u l=0.13u
MN2 X1 B X2 VSS sg13_lv_nmos w=0.56u l=0.13u
MN3 X2 C VSS VSS sg13_lv_nmos w=0.56u l=0.13u
MP4 Y Z VDD VDD sg13_lv_pmos w=1.12u l=0.13u
MN4 Y Z VSS VSS sg13_lv_nmos w=0.74u l=0.13u
.ENDS
