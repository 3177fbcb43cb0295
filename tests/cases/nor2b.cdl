* ----------------------------------------------------------------------------
* nor2b.cdl: two-input NOR with inverted B, test case
* ----------------------------------------------------------------------------
.SUBCKT nor2b A BN Y VDD VSS
*.PININFO A:I BN:I Y:O VDD:B VSS:B
MP1 B BN VDD VDD sg13_lv_pmos w=0.42u l=0.13u
MN1 B BN VSS VSS sg13_lv_nmos w=0.30u l=0.13u
MP2 X A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
MP3 Y B X VDD sg13_lv_pmos w=1.12u l=0.13u
MN2 Y A VSS VSS sg13_lv_nmos w=0.50u l=0.13u
MN3 Y B VSS VSS sg13_lv_nmos w=0.50u l=0.13u
.ENDS
