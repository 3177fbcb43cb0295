* ----------------------------------------------------------------------------
* nand3.cdl: three-input NAND, placement test case
* ----------------------------------------------------------------------------
.SUBCKT nand3 A B C Y VDD VSS
*.PININFO A:I B:I C:I Y:O VDD:B VSS:B
MP1 Y A VDD VDD sg13_lv_pmos w=0.84u l=0.13u
MP2 Y B VDD VDD sg13_lv_pmos w=0.84u l=0.13u
MP3 Y C VDD VDD sg13_lv_pmos w=0.84u l=0.13u
MN1 Y A X1 VSS sg13_lv_nmos w=0.74u l=0.13u
MN2 X1 B X2 VSS sg13_lv_nmos w=0.74u l=0.13u
MN3 X2 C VSS VSS sg13_lv_nmos w=0.74u l=0.13u
.ENDS
