* ----------------------------------------------------------------------------
* bsa_floorplan.cdl: sap_bsa_x1 from its floorplan, layout case
* ----------------------------------------------------------------------------
* The devices and the floorplan beside this file repeat those of sap_bsa_x1,
* so that the case table carries the routing figures of a cell whose pins
* hang on tabs. Both must be changed with the cell's own.
.SUBCKT bsa_floorplan S SB EN Y YB DONE VDD VSS
*.PININFO S:I SB:I EN:I Y:O YB:O DONE:O VDD:B VSS:B

* precharge
MPPA  A    EN   VDD  VDD sg13_lv_pmos w=0.15u l=0.13u
MPPB  B    EN   VDD  VDD sg13_lv_pmos w=0.15u l=0.13u

* cross-coupled latch
MPLA  A    B    VDD  VDD sg13_lv_pmos w=0.15u l=0.13u
MPLB  B    A    VDD  VDD sg13_lv_pmos w=0.15u l=0.13u
MNLA  A    B    TA   VSS sg13_lv_nmos w=0.15u l=0.25u
MNLB  B    A    TB   VSS sg13_lv_nmos w=0.15u l=0.25u

* input pair
MN1   TA   S    NB   VSS sg13_lv_nmos w=0.6u l=1.0u
MN2   TB   SB   NB   VSS sg13_lv_nmos w=0.6u l=1.0u

* output inverters
MPY   Y    A    VDD  VDD sg13_lv_pmos w=0.30u l=0.13u
MNY   Y    A    VSS  VSS sg13_lv_nmos w=0.15u l=0.13u
MPYB  YB   B    VDD  VDD sg13_lv_pmos w=0.30u l=0.13u
MNYB  YB   B    VSS  VSS sg13_lv_nmos w=0.15u l=0.13u

* completion NOR
MPF1  FN   Y    VDD  VDD sg13_lv_pmos w=0.30u l=0.13u
MPF2  FB   YB   FN   VDD sg13_lv_pmos w=0.30u l=0.13u
MNF1  FB   Y    VSS  VSS sg13_lv_nmos w=0.15u l=0.13u
MNF2  FB   YB   VSS  VSS sg13_lv_nmos w=0.15u l=0.13u

* done buffer
MPD   DONE FB   VDD  VDD sg13_lv_pmos w=0.15u l=0.13u
MND   DONE FB   VSS  VSS sg13_lv_nmos w=0.15u l=0.13u

* boost driver
MPN   NN   EN   VDD  VDD sg13_lv_pmos w=0.15u l=0.13u
MNN   NN   EN   NL1  VSS sg13_lv_nmos w=0.15u l=0.5u

* boost limiter
MNL1  NL1  EN   NL2  VSS sg13_lv_nmos w=0.15u l=1.0u
MNL2  NL2  EN   NL3  VSS sg13_lv_nmos w=0.15u l=1.0u
MNL3  NL3  EN   VSS  VSS sg13_lv_nmos w=0.15u l=1.0u

* boost capacitor
MPCB  NN   NB   NN   NN  sg13_lv_pmos w=0.98u l=1.24u

* NB hold and reset
MN3   NB   NN   VSS  VSS sg13_lv_nmos w=0.15u l=0.13u
MN4   NB   DONE VSS  VSS sg13_lv_nmos w=0.15u l=0.13u
.ENDS
