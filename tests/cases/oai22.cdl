* ----------------------------------------------------------------------------
* oai22.cdl: two-by-two OR-AND-invert, placement test case
* ----------------------------------------------------------------------------
.SUBCKT oai22 A1 A2 B1 B2 Y VDD VSS
*.PININFO A1:I A2:I B1:I B2:I Y:O VDD:B VSS:B
MP1 W1 A1 VDD VDD sg13_lv_pmos w=1.12u l=0.13u
MP2 Y A2 W1 VDD sg13_lv_pmos w=1.12u l=0.13u
MP3 W2 B1 VDD VDD sg13_lv_pmos w=1.12u l=0.13u
MP4 Y B2 W2 VDD sg13_lv_pmos w=1.12u l=0.13u
MN1 X A1 VSS VSS sg13_lv_nmos w=0.64u l=0.13u
MN2 X A2 VSS VSS sg13_lv_nmos w=0.64u l=0.13u
MN3 Y B1 X VSS sg13_lv_nmos w=0.64u l=0.13u
MN4 Y B2 X VSS sg13_lv_nmos w=0.64u l=0.13u
.ENDS
