* ----------------------------------------------------------------------------
* cap_bn_before.spice: boost capacitor ahead of other PMOS
* ----------------------------------------------------------------------------
.SUBCKT cap_bn_before EN NB NN VDD VSS
MPCB  NN   NB   NN   NN  sg13_lv_pmos w=0.98u l=1.24u
MPNB  NN   NB   VDD  NN  sg13_lv_pmos w=0.50u l=0.60u
MPEN  NN   EN   NN   NN  sg13_lv_pmos w=0.40u l=0.50u
MPSW  NB   NN   NB   NB  sg13_lv_pmos w=0.30u l=0.40u
MN3   NB   NN   VSS  VSS sg13_lv_nmos w=0.15u l=0.13u
.ENDS
