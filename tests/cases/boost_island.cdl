* ----------------------------------------------------------------------------
* boost_island.cdl: boost capacitor in an NWell island, layout case
* ----------------------------------------------------------------------------
.SUBCKT boost_island A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MPD   NN   A    VDD  VDD sg13_lv_pmos w=0.15u l=0.13u
MND   NN   A    VSS  VSS sg13_lv_nmos w=0.15u l=0.13u
MNH   NB   NN   VSS  VSS sg13_lv_nmos w=0.15u l=0.13u
MPY   Y    NB   VDD  VDD sg13_lv_pmos w=0.30u l=0.13u
MNY   Y    NB   VSS  VSS sg13_lv_nmos w=0.15u l=0.13u
MPCB  NN   NB   NN   NN  sg13_lv_pmos w=0.98u l=1.24u
.ENDS
