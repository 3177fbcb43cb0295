* ----------------------------------------------------------------------------
* aoi221.cdl: two ANDs and one input into NOR, test case
* ----------------------------------------------------------------------------
.SUBCKT aoi221 A1 A2 B1 B2 C Y VDD VSS
*.PININFO A1:I A2:I B1:I B2:I C:I Y:O VDD:B VSS:B
MP1 X1 A1 VDD VDD sg13_lv_pmos w=1.12u l=0.13u
MP2 X1 A2 VDD VDD sg13_lv_pmos w=1.12u l=0.13u
MP3 X2 B1 X1 VDD sg13_lv_pmos w=1.12u l=0.13u
MP4 X2 B2 X1 VDD sg13_lv_pmos w=1.12u l=0.13u
MP5 Y C X2 VDD sg13_lv_pmos w=1.12u l=0.13u
MN1 Y A1 W1 VSS sg13_lv_nmos w=0.60u l=0.13u
MN2 W1 A2 VSS VSS sg13_lv_nmos w=0.60u l=0.13u
MN3 Y B1 W2 VSS sg13_lv_nmos w=0.60u l=0.13u
MN4 W2 B2 VSS VSS sg13_lv_nmos w=0.60u l=0.13u
MN5 Y C VSS VSS sg13_lv_nmos w=0.36u l=0.13u
.ENDS
