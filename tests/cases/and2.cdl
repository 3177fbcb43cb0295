* ----------------------------------------------------------------------------
* and2.cdl: two-input AND, placement test case
* ----------------------------------------------------------------------------
.SUBCKT and2 A B Y VDD VSS
*.PININFO A:I B:I Y:O VDD:B VSS:B
MP1 Z A VDD VDD sg13_lv_pmos w=0.42u l=0.13u
MP2 Z B VDD VDD sg13_lv_pmos w=0.42u l=0.13u
MN1 Z A X VSS sg13_lv_nmos w=0.50u l=0.13u
MN2 X B VSS VSS sg13_lv_nmos w=0.50u l=0.13u
MP3 Y Z VDD VDD sg13_lv_pmos w=1.12u l=0.13u
MN3 Y Z VSS VSS sg13_lv_nmos w=0.74u l=0.13u
.ENDS
