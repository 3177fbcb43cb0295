* ----------------------------------------------------------------------------
* oai21.cdl: OR-AND-invert, six devices, placement test case
* ----------------------------------------------------------------------------
.SUBCKT oai21 A1 A2 B Y VDD VSS
*.PININFO A1:I A2:I B:I Y:O VDD:B VSS:B
MP1 W A1 VDD VDD sg13_lv_pmos w=1.12u l=0.13u
MP2 Y A2 W VDD sg13_lv_pmos w=1.12u l=0.13u
MP3 Y B VDD VDD sg13_lv_pmos w=0.60u l=0.13u
MN1 X A1 VSS VSS sg13_lv_nmos w=0.64u l=0.13u
MN2 X A2 VSS VSS sg13_lv_nmos w=0.64u l=0.13u
MN3 Y B X VSS sg13_lv_nmos w=0.64u l=0.13u
.ENDS
