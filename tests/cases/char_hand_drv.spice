* char_hand_drv.spice: the extracted sap_drv_x1, for tests/unit/test_char_hand.py
.subckt sap_drv_x1 GO ROOT PRE VDD VSS
X0 VSS GO PRE VSS sg13_lv_nmos ad=55.5f pd=0.74u as=0.117p ps=1.45u w=0.15u l=0.13u pre_layout=0
X1 ROOT PRE VSS VSS sg13_lv_nmos ad=0.117p pd=1.45u as=55.5f ps=0.74u w=0.15u l=0.13u pre_layout=0
X2 ROOT PRE VDD VDD sg13_lv_pmos ad=0.31875p pd=2.35u as=0.14925p ps=1.19u w=0.75u l=0.13u pre_layout=0
X3 VDD GO PRE VDD sg13_lv_pmos ad=0.14925p pd=1.19u as=0.1275p ps=1.45u w=0.3u l=0.13u pre_layout=0
Cw0 GO PRE 3.1203e-16
Cw1 GO ROOT 3.332e-17
Cw2 GO VDD 9.211e-17
Cw3 GO VSS 1.8892e-16
Cw4 PRE ROOT 2.6989e-16
Cw5 PRE VDD 1.6673e-16
Cw6 PRE VSS 2.5574e-16
Cw7 ROOT VDD 1.2058e-16
Cw8 ROOT VSS 1.2813e-16
Cw9 VDD VSS 1.2035e-16
.ends sap_drv_x1
