* ----------------------------------------------------------------------------
* wide_buf.cdl: buffer with a folded output, placement test case
* ----------------------------------------------------------------------------
.SUBCKT wide_buf A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MP1 Z A VDD VDD sg13_lv_pmos w=0.30u l=0.13u
MN1 Z A VSS VSS sg13_lv_nmos w=0.15u l=0.13u
MP2 Y Z VDD VDD sg13_lv_pmos w=1.20u l=0.13u
MN2 Y Z VSS VSS sg13_lv_nmos w=0.60u l=0.13u
.ENDS
