* ----------------------------------------------------------------------------
* aoi22.cdl: two-by-two AND-OR-invert, eight devices, placement test case
* ----------------------------------------------------------------------------
.SUBCKT aoi22 A1 A2 B1 B2 Y VDD VSS
*.PININFO A1:I A2:I B1:I B2:I Y:O VDD:B VSS:B
MP1 X A1 VDD VDD sg13_lv_pmos w=0.80u l=0.13u
MP2 X A2 VDD VDD sg13_lv_pmos w=0.80u l=0.13u
MP3 Y B1 X VDD sg13_lv_pmos w=0.80u l=0.13u
MP4 Y B2 X VDD sg13_lv_pmos w=0.80u l=0.13u
MN1 Y A1 W1 VSS sg13_lv_nmos w=0.50u l=0.13u
MN2 W1 A2 VSS VSS sg13_lv_nmos w=0.50u l=0.13u
MN3 Y B1 W2 VSS sg13_lv_nmos w=0.50u l=0.13u
MN4 W2 B2 VSS VSS sg13_lv_nmos w=0.50u l=0.13u
.ENDS
