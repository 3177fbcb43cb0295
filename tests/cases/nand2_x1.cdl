* ----------------------------------------------------------------------------
* nand2_x1.cdl: two-input NAND, drive one, placement test case
* ----------------------------------------------------------------------------
.SUBCKT nand2_x1 A B Y VDD VSS
*.PININFO A:I B:I Y:O VDD:B VSS:B
MP1 Y A VDD VDD sg13_lv_pmos w=0.84u l=0.13u
MP2 Y B VDD VDD sg13_lv_pmos w=0.84u l=0.13u
MN1 Y A X VSS sg13_lv_nmos w=0.64u l=0.13u
MN2 X B VSS VSS sg13_lv_nmos w=0.64u l=0.13u
.ENDS
