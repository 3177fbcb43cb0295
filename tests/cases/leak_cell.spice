* leak_cell, hand-written fixture of the standby leakage sum
.subckt leak_cell A AB Y VDD VSS
X0 Y A VSS VSS sg13_lv_nmos ad=55.5f pd=0.74u as=55.5f ps=0.74u w=0.15u l=0.13u pre_layout=0
X1 Y A VDD VDD sg13_lv_pmos ad=0.1275p pd=1.45u as=0.1275p ps=1.45u
+ w=0.3u l=0.13u pre_layout=0
* stack below Y, gated by the high input
X2 mid AB VSS VSS sg13_lv_nmos w=0.6u l=0.5u
Cw0 Y VSS 1.2e-16
Cw1 A mid 3e-18
.ends leak_cell
