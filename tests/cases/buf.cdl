* ----------------------------------------------------------------------------
* buf.cdl: two-stage buffer, placement test case
* ----------------------------------------------------------------------------
.SUBCKT buf A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MP1 Z A VDD VDD sg13_lv_pmos w=0.56u l=0.13u
MN1 Z A VSS VSS sg13_lv_nmos w=0.42u l=0.13u
MP2 Y Z VDD VDD sg13_lv_pmos w=1.12u l=0.13u
MN2 Y Z VSS VSS sg13_lv_nmos w=0.74u l=0.13u
.ENDS
