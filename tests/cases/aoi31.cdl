* ----------------------------------------------------------------------------
* aoi31.cdl: three-input AND into NOR, placement test case
* ----------------------------------------------------------------------------
.SUBCKT aoi31 A1 A2 A3 B Y VDD VSS
*.PININFO A1:I A2:I A3:I B:I Y:O VDD:B VSS:B
MP1 X A1 VDD VDD sg13_lv_pmos w=0.90u l=0.13u
MP2 X A2 VDD VDD sg13_lv_pmos w=0.90u l=0.13u
MP3 X A3 VDD VDD sg13_lv_pmos w=0.90u l=0.13u
MP4 Y B X VDD sg13_lv_pmos w=0.90u l=0.13u
MN1 Y A1 W1 VSS sg13_lv_nmos w=0.74u l=0.13u
MN2 W1 A2 W2 VSS sg13_lv_nmos w=0.74u l=0.13u
MN3 W2 A3 VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MN4 Y B VSS VSS sg13_lv_nmos w=0.36u l=0.13u
.ENDS
