* ----------------------------------------------------------------------------
* oai31.cdl: three-input OR into NAND, placement test case
* ----------------------------------------------------------------------------
.SUBCKT oai31 A1 A2 A3 B Y VDD VSS
*.PININFO A1:I A2:I A3:I B:I Y:O VDD:B VSS:B
MP1 W1 A1 VDD VDD sg13_lv_pmos w=1.12u l=0.13u
MP2 W2 A2 W1 VDD sg13_lv_pmos w=1.12u l=0.13u
MP3 Y A3 W2 VDD sg13_lv_pmos w=1.12u l=0.13u
MP4 Y B VDD VDD sg13_lv_pmos w=0.56u l=0.13u
MN1 X A1 VSS VSS sg13_lv_nmos w=0.64u l=0.13u
MN2 X A2 VSS VSS sg13_lv_nmos w=0.64u l=0.13u
MN3 X A3 VSS VSS sg13_lv_nmos w=0.64u l=0.13u
MN4 Y B X VSS sg13_lv_nmos w=0.64u l=0.13u
.ENDS
