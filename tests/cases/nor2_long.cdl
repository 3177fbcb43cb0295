* ----------------------------------------------------------------------------
* nor2_long.cdl: NOR with long-L series PMOS, placement test case
* ----------------------------------------------------------------------------
.SUBCKT nor2_long A B Y VDD VSS
*.PININFO A:I B:I Y:O VDD:B VSS:B
MP1 X A VDD VDD sg13_lv_pmos w=0.30u l=0.50u
MP2 Y B X VDD sg13_lv_pmos w=0.30u l=0.50u
MN1 Y A VSS VSS sg13_lv_nmos w=0.15u l=0.13u
MN2 Y B VSS VSS sg13_lv_nmos w=0.15u l=0.13u
.ENDS
