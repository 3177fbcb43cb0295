* ----------------------------------------------------------------------------
* ptn_sap_ptn4_extracted.spice: hand-written stack extraction, no layout
* ----------------------------------------------------------------------------
.subckt sap_ptn4 ROOT PRE G0 G1 G2 G3 GB0 GB1 GB2 GB3 P0 P1 P2 P3 PB0 PB1 PB2 PB3 CI CIB S SB VDD VSS
X0 N3 P3 ROOT VSS sg13_lv_nmos w=0.15u l=0.13u
X1 M3 PB3 ROOT VSS sg13_lv_nmos w=0.15u l=0.13u
X2 S G3 M3 VSS sg13_lv_nmos w=0.15u l=0.13u
X3 SB GB3 M3 VSS sg13_lv_nmos w=0.15u l=0.13u
X4 N2 P2 N3 VSS sg13_lv_nmos w=0.15u l=0.13u
X5 M2 PB2 N3 VSS sg13_lv_nmos w=0.15u l=0.13u
X6 S G2 M2 VSS sg13_lv_nmos w=0.15u l=0.13u
X7 SB GB2 M2 VSS sg13_lv_nmos w=0.15u l=0.13u
X8 N1 P1 N2 VSS sg13_lv_nmos w=0.15u l=0.13u
X9 M1 PB1 N2 VSS sg13_lv_nmos w=0.15u l=0.13u
X10 S G1 M1 VSS sg13_lv_nmos w=0.15u l=0.13u
X11 SB GB1 M1 VSS sg13_lv_nmos w=0.15u l=0.13u
X12 N0 P0 N1 VSS sg13_lv_nmos w=0.15u l=0.13u
X13 M0 PB0 N1 VSS sg13_lv_nmos w=0.15u l=0.13u
X14 S G0 M0 VSS sg13_lv_nmos w=0.15u l=0.13u
X15 SB GB0 M0 VSS sg13_lv_nmos w=0.15u l=0.13u
X16 S CI N0 VSS sg13_lv_nmos w=0.15u l=0.13u
X17 SB CIB N0 VSS sg13_lv_nmos w=0.15u l=0.13u
X18 S PRE VSS VSS sg13_lv_nmos w=0.15u l=0.13u
X19 SB PRE VSS VSS sg13_lv_nmos w=0.15u l=0.13u
C0 S SB 1.0f
C1 SB S 0.5f
C2 S VSS 0.25f
C3 VSS SB 0.2f
C4 n0 n1 1.2f
C5 ROOT VDD 0.1f
C6 m0 VSS 0.3f
.ends sap_ptn4
