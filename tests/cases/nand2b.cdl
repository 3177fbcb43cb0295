* ----------------------------------------------------------------------------
* nand2b.cdl: two-input NAND with inverted A, test case
* ----------------------------------------------------------------------------
.SUBCKT nand2b AN B Y VDD VSS
*.PININFO AN:I B:I Y:O VDD:B VSS:B
MP1 A AN VDD VDD sg13_lv_pmos w=0.42u l=0.13u
MN1 A AN VSS VSS sg13_lv_nmos w=0.30u l=0.13u
MP2 Y A VDD VDD sg13_lv_pmos w=0.84u l=0.13u
MP3 Y B VDD VDD sg13_lv_pmos w=0.84u l=0.13u
MN2 Y A X VSS sg13_lv_nmos w=0.64u l=0.13u
MN3 X B VSS VSS sg13_lv_nmos w=0.64u l=0.13u
.ENDS
