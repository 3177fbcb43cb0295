* ----------------------------------------------------------------------------
* sap_drv_x1.cdl: SAPTL stack driver, schematic
* ----------------------------------------------------------------------------
.SUBCKT sap_drv_x1 GO ROOT PRE VDD VSS
*.PININFO GO:I ROOT:O PRE:O VDD:B VSS:B

* precharge stage
MP1 PRE GO VDD VDD sg13_lv_pmos w=0.30u l=0.13u
MN1 PRE GO VSS VSS sg13_lv_nmos w=0.15u l=0.13u

* stack root stage
MP2 ROOT PRE VDD VDD sg13_lv_pmos w=0.75u l=0.13u
MN2 ROOT PRE VSS VSS sg13_lv_nmos w=0.15u l=0.13u
.ENDS
