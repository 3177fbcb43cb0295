* ----------------------------------------------------------------------------
* inv_x1.cdl: inverter, drive one, placement test case
* ----------------------------------------------------------------------------
.SUBCKT inv_x1 A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MP1 Y A VDD VDD sg13_lv_pmos w=0.84u l=0.13u
MN1 Y A VSS VSS sg13_lv_nmos w=0.55u l=0.13u
.ENDS
