* ----------------------------------------------------------------------------
* nand4.cdl: four-input NAND, placement test case
* ----------------------------------------------------------------------------
.SUBCKT nand4 A B C D Y VDD VSS
*.PININFO A:I B:I C:I D:I Y:O VDD:B VSS:B
MP1 Y A VDD VDD sg13_lv_pmos w=0.74u l=0.13u
MP2 Y B VDD VDD sg13_lv_pmos w=0.74u l=0.13u
MP3 Y C VDD VDD sg13_lv_pmos w=0.74u l=0.13u
MP4 Y D VDD VDD sg13_lv_pmos w=0.74u l=0.13u
MN1 Y A X1 VSS sg13_lv_nmos w=0.74u l=0.13u
MN2 X1 B X2 VSS sg13_lv_nmos w=0.74u l=0.13u
MN3 X2 C X3 VSS sg13_lv_nmos w=0.74u l=0.13u
MN4 X3 D VSS VSS sg13_lv_nmos w=0.74u l=0.13u
.ENDS
