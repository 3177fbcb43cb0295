* ----------------------------------------------------------------------------
* inv.cdl: inverter, placement test case
* ----------------------------------------------------------------------------
.SUBCKT inv A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MP1 Y A VDD VDD sg13_lv_pmos w=0.30u l=0.13u
MN1 Y A VSS VSS sg13_lv_nmos w=0.15u l=0.13u
.ENDS
