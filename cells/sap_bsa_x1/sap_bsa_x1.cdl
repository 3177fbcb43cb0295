* ----------------------------------------------------------------------------
* sap_bsa_x1.cdl: bootstrapped sense amplifier, schematic
* ----------------------------------------------------------------------------
.SUBCKT sap_bsa_x1 S SB EN Y YB DONE VDD VSS
*.PININFO S:I SB:I EN:I Y:O YB:O DONE:O VDD:B VSS:B

* precharge
MPPA  A    EN   VDD  VDD sg13_lv_pmos w=0.15u l=0.13u
MPPB  B    EN   VDD  VDD sg13_lv_pmos w=0.15u l=0.13u

* cross-coupled latch
* The latch and input NMOS use L = 0.25 um because a longer channel is far
* stronger below threshold. The latch must resolve on the boost alone, before
* DONE turns MN4 on and resets NB.
MPLA  A    B    VDD  VDD sg13_lv_pmos w=0.15u l=0.13u
MPLB  B    A    VDD  VDD sg13_lv_pmos w=0.15u l=0.13u
MNLA  A    B    TA   VSS sg13_lv_nmos w=0.15u l=0.25u
MNLB  B    A    TB   VSS sg13_lv_nmos w=0.15u l=0.25u

* input pair
* 0.6/1.0 um sets the pair's 3-sigma threshold term to 21.4 mV, against 85 mV
* at 0.15/0.25 um, and a long channel is far stronger below threshold, so
* the latch resolves from a smaller differential at the 0.3 V corners.
MN1   TA   S    NB   VSS sg13_lv_nmos w=0.6u l=1.0u
MN2   TB   SB   NB   VSS sg13_lv_nmos w=0.6u l=1.0u

* output inverters
* With 0.56 um PMOS the winning output at tt, 1.2 V stayed below 90% of VDD
* up to a differential of 15% of VDD, against 12% with 0.30 um.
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
* MNN uses L = 0.5 um so that NN falls before the wide input pair drains
* the boost at the 0.3 V corners; above threshold it is the slower length.
MPN   NN   EN   VDD  VDD sg13_lv_pmos w=0.15u l=0.13u
MNN   NN   EN   NL1  VSS sg13_lv_nmos w=0.15u l=0.5u

* boost limiter
* Without this stack NB fell to -0.45 V at tt, 1.32 V in benches/bsa.sp. The
* long-channel stack slows the fall of NN above about 0.6 V, so MN3 bleeds off
* most of the boost and NB stays above -0.33 V at 1.32 V. Below threshold these
* devices are far stronger than MNN and leave the boost intact.
MNL1  NL1  EN   NL2  VSS sg13_lv_nmos w=0.15u l=1.0u
MNL2  NL2  EN   NL3  VSS sg13_lv_nmos w=0.15u l=1.0u
MNL3  NL3  EN   VSS  VSS sg13_lv_nmos w=0.15u l=1.0u

* boost capacitor
* Gate on NB and well on NN, so the island junction loads the driven node
* and is never forward-biased. The island must not join the VDD NWell.
* 0.98/1.24 um keeps the area of the 1.1/1.1 um translation in two 0.49 um
* fingers, the tallest that fit the island beside the substrate tie.
MPCB  NN   NB   NN   NN  sg13_lv_pmos w=0.98u l=1.24u

* NB hold and reset
MN3   NB   NN   VSS  VSS sg13_lv_nmos w=0.15u l=0.13u
MN4   NB   DONE VSS  VSS sg13_lv_nmos w=0.15u l=0.13u
.ENDS
