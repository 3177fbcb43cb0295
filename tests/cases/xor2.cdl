* ----------------------------------------------------------------------------
* xor2.cdl: static CMOS exclusive OR, placement test case
* ----------------------------------------------------------------------------
.SUBCKT xor2 A B Y VDD VSS
*.PININFO A:I B:I Y:O VDD:B VSS:B
MP1 AN A VDD VDD sg13_lv_pmos w=0.42u l=0.13u
MN1 AN A VSS VSS sg13_lv_nmos w=0.30u l=0.13u
MP2 BN B VDD VDD sg13_lv_pmos w=0.42u l=0.13u
MN2 BN B VSS VSS sg13_lv_nmos w=0.30u l=0.13u
MP3 X A VDD VDD sg13_lv_pmos w=1.00u l=0.13u
MP4 X B VDD VDD sg13_lv_pmos w=1.00u l=0.13u
MP5 Y AN X VDD sg13_lv_pmos w=1.00u l=0.13u
MP6 Y BN X VDD sg13_lv_pmos w=1.00u l=0.13u
MN3 Y A W1 VSS sg13_lv_nmos w=0.64u l=0.13u
MN4 W1 B VSS VSS sg13_lv_nmos w=0.64u l=0.13u
MN5 Y AN W2 VSS sg13_lv_nmos w=0.64u l=0.13u
MN6 W2 BN VSS VSS sg13_lv_nmos w=0.64u l=0.13u
.ENDS
