* ----------------------------------------------------------------------------
* nor4.cdl: four-input NOR, placement test case
* ----------------------------------------------------------------------------
.SUBCKT nor4 A B C D Y VDD VSS
*.PININFO A:I B:I C:I D:I Y:O VDD:B VSS:B
MP1 X1 A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
MP2 X2 B X1 VDD sg13_lv_pmos w=1.12u l=0.13u
MP3 X3 C X2 VDD sg13_lv_pmos w=1.12u l=0.13u
MP4 Y D X3 VDD sg13_lv_pmos w=1.12u l=0.13u
MN1 Y A VSS VSS sg13_lv_nmos w=0.42u l=0.13u
MN2 Y B VSS VSS sg13_lv_nmos w=0.42u l=0.13u
MN3 Y C VSS VSS sg13_lv_nmos w=0.42u l=0.13u
MN4 Y D VSS VSS sg13_lv_nmos w=0.42u l=0.13u
.ENDS
