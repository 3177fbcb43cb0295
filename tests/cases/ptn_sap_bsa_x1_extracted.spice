* ----------------------------------------------------------------------------
* ptn_sap_bsa_x1_extracted.spice: hand-written amplifier extraction, no layout
* ----------------------------------------------------------------------------
.subckt sap_bsa_x1 S SB EN Y YB DONE VDD VSS
X0 A EN VDD VDD sg13_lv_pmos w=0.15u l=0.13u
X1 B EN VDD VDD sg13_lv_pmos w=0.15u l=0.13u
X2 A B VDD VDD sg13_lv_pmos w=0.15u l=0.13u
X3 B A VDD VDD sg13_lv_pmos w=0.15u l=0.13u
X4 A B TA VSS sg13_lv_nmos w=0.15u l=0.25u
X5 B A TB VSS sg13_lv_nmos w=0.15u l=0.25u
X6 TA S NB VSS sg13_lv_nmos w=0.15u l=0.25u
X7 TB SB NB VSS sg13_lv_nmos w=0.15u l=0.25u
X8 Y A VDD VDD sg13_lv_pmos w=0.30u l=0.13u
X9 Y A VSS VSS sg13_lv_nmos w=0.15u l=0.13u
X10 YB B VDD VDD sg13_lv_pmos w=0.30u l=0.13u
X11 YB B VSS VSS sg13_lv_nmos w=0.15u l=0.13u
X12 FN Y VDD VDD sg13_lv_pmos w=0.30u l=0.13u
X13 FB YB FN VDD sg13_lv_pmos w=0.30u l=0.13u
X14 FB Y VSS VSS sg13_lv_nmos w=0.15u l=0.13u
X15 FB YB VSS VSS sg13_lv_nmos w=0.15u l=0.13u
X16 DONE FB VDD VDD sg13_lv_pmos w=0.15u l=0.13u
X17 DONE FB VSS VSS sg13_lv_nmos w=0.15u l=0.13u
X18 NN EN VDD VDD sg13_lv_pmos w=0.15u l=0.13u
X19 NN EN NL1 VSS sg13_lv_nmos w=0.15u l=0.13u
X20 NL1 EN NL2 VSS sg13_lv_nmos w=0.15u l=1.0u
X21 NL2 EN NL3 VSS sg13_lv_nmos w=0.15u l=1.0u
X22 NL3 EN VSS VSS sg13_lv_nmos w=0.15u l=1.0u
X23 NN NB NN NN sg13_lv_pmos w=0.98u l=1.24u
X24 NB NN VSS VSS sg13_lv_nmos w=0.15u l=0.13u
X25 NB DONE VSS VSS sg13_lv_nmos w=0.15u l=0.13u
C0 S VSS 0.4f
C1 VSS SB 0.4f
C2 A VSS 2.0f
C3 B VSS 2.0f
C4 NB NN 0.5f
C5 EN VDD 1.5f
.ends sap_bsa_x1
