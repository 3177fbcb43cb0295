* ----------------------------------------------------------------------------
* mux2.cdl: buffered mux, Y follows A1 when S is high
* ----------------------------------------------------------------------------
.SUBCKT mux2 A0 A1 S Y VDD VSS
*.PININFO A0:I A1:I S:I Y:O VDD:B VSS:B
MP1 SN S VDD VDD sg13_lv_pmos w=0.42u l=0.13u
MN1 SN S VSS VSS sg13_lv_nmos w=0.30u l=0.13u
MP2 X A0 VDD VDD sg13_lv_pmos w=0.60u l=0.13u
MP3 X SN VDD VDD sg13_lv_pmos w=0.60u l=0.13u
MP4 Z A1 X VDD sg13_lv_pmos w=0.60u l=0.13u
MP5 Z S X VDD sg13_lv_pmos w=0.60u l=0.13u
MN2 Z A0 W1 VSS sg13_lv_nmos w=0.42u l=0.13u
MN3 W1 SN VSS VSS sg13_lv_nmos w=0.42u l=0.13u
MN4 Z A1 W2 VSS sg13_lv_nmos w=0.42u l=0.13u
MN5 W2 S VSS VSS sg13_lv_nmos w=0.42u l=0.13u
MP6 Y Z VDD VDD sg13_lv_pmos w=1.12u l=0.13u
MN6 Y Z VSS VSS sg13_lv_nmos w=0.74u l=0.13u
.ENDS
