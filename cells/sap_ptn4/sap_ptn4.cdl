* ----------------------------------------------------------------------------
* sap_ptn4.cdl: four-bit carry stack, schematic
* ----------------------------------------------------------------------------
.SUBCKT sap_ptn4 ROOT PRE G0 G1 G2 G3 GB0 GB1 GB2 GB3 P0 P1 P2 P3 PB0 PB1 PB2 PB3 CI CIB S SB VDD VSS
*.PININFO ROOT:I PRE:I G0:I G1:I G2:I G3:I GB0:I GB1:I GB2:I GB3:I P0:I P1:I P2:I P3:I PB0:I PB1:I PB2:I PB3:I CI:I CIB:I S:O SB:O VDD:B VSS:B

* bit 3
MNP3  N3   P3   ROOT VSS sg13_lv_nmos w=0.15u l=0.13u
MNPB3 M3   PB3  ROOT VSS sg13_lv_nmos w=0.15u l=0.13u
MNG3  S    G3   M3   VSS sg13_lv_nmos w=0.15u l=0.13u
MNGB3 SB   GB3  M3   VSS sg13_lv_nmos w=0.15u l=0.13u

* bit 2
MNP2  N2   P2   N3   VSS sg13_lv_nmos w=0.15u l=0.13u
MNPB2 M2   PB2  N3   VSS sg13_lv_nmos w=0.15u l=0.13u
MNG2  S    G2   M2   VSS sg13_lv_nmos w=0.15u l=0.13u
MNGB2 SB   GB2  M2   VSS sg13_lv_nmos w=0.15u l=0.13u

* bit 1
MNP1  N1   P1   N2   VSS sg13_lv_nmos w=0.15u l=0.13u
MNPB1 M1   PB1  N2   VSS sg13_lv_nmos w=0.15u l=0.13u
MNG1  S    G1   M1   VSS sg13_lv_nmos w=0.15u l=0.13u
MNGB1 SB   GB1  M1   VSS sg13_lv_nmos w=0.15u l=0.13u

* bit 0
MNP0  N0   P0   N1   VSS sg13_lv_nmos w=0.15u l=0.13u
MNPB0 M0   PB0  N1   VSS sg13_lv_nmos w=0.15u l=0.13u
MNG0  S    G0   M0   VSS sg13_lv_nmos w=0.15u l=0.13u
MNGB0 SB   GB0  M0   VSS sg13_lv_nmos w=0.15u l=0.13u

* carry in
MNCI  S    CI   N0   VSS sg13_lv_nmos w=0.15u l=0.13u
MNCIB SB   CIB  N0   VSS sg13_lv_nmos w=0.15u l=0.13u

* leaf reset
MNRS  S    PRE  VSS  VSS sg13_lv_nmos w=0.15u l=0.13u
MNRSB SB   PRE  VSS  VSS sg13_lv_nmos w=0.15u l=0.13u
.ENDS
