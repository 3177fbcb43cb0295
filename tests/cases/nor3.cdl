* ----------------------------------------------------------------------------
* nor3.cdl: three-input NOR, placement test case
* ----------------------------------------------------------------------------
.SUBCKT nor3 A B C Y VDD VSS
*.PININFO A:I B:I C:I Y:O VDD:B VSS:B
MP1 X1 A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
MP2 X2 B X1 VDD sg13_lv_pmos w=1.12u l=0.13u
MP3 Y C X2 VDD sg13_lv_pmos w=1.12u l=0.13u
MN1 Y A VSS VSS sg13_lv_nmos w=0.48u l=0.13u
MN2 Y B VSS VSS sg13_lv_nmos w=0.48u l=0.13u
MN3 Y C VSS VSS sg13_lv_nmos w=0.48u l=0.13u
.ENDS
