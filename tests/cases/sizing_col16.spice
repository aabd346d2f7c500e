* col16 with two cells, in the extracted netlist's form
.subckt col16 BL BLB WL0 WL1 PCH_B VDD VSS
Cw0 BL BLB 1.9e-16
Cw1 BL xcell0_q 4.7e-17
Cw2 BLB xcell1_qb 4.7e-17
X0 VSS xcell0_qb xcell0_q VSS sg13_lv_nmos ad=0.11p pd=0.94u as=96f ps=0.98u w=0.5u l=0.13u pre_layout=0
X1 xcell0_qb xcell0_q VSS VSS sg13_lv_nmos ad=96f pd=0.98u as=0.11p ps=0.94u w=0.5u l=0.13u pre_layout=0
X2 xcell0_q xcell0_qb VDD VDD sg13_lv_pmos ad=0.1005p pd=1.34u as=55.5f ps=0.74u w=0.15u l=0.13u pre_layout=0
X3 VDD xcell0_q xcell0_qb VDD sg13_lv_pmos ad=55.5f pd=0.74u as=0.1005p ps=1.34u w=0.15u l=0.13u pre_layout=0
X4 BL WL0 xcell0_q VSS sg13_lv_nmos ad=66f pd=0.74u as=96f ps=0.98u w=0.3u l=0.13u pre_layout=0
X5 xcell0_qb WL0 BLB VSS sg13_lv_nmos ad=96f pd=0.98u as=66f ps=0.74u w=0.3u l=0.13u pre_layout=0
X6 VSS xcell1_qb xcell1_q VSS sg13_lv_nmos ad=0.11p pd=0.94u as=96f ps=0.98u w=0.5u l=0.13u pre_layout=0
X7 xcell1_qb xcell1_q VSS VSS sg13_lv_nmos ad=96f pd=0.98u as=0.11p ps=0.94u w=0.5u l=0.13u pre_layout=0
X8 xcell1_q xcell1_qb VDD VDD sg13_lv_pmos ad=0.1005p pd=1.34u as=55.5f ps=0.74u w=0.15u l=0.13u pre_layout=0
X9 VDD xcell1_q xcell1_qb VDD sg13_lv_pmos ad=55.5f pd=0.74u as=0.1005p ps=1.34u w=0.15u l=0.13u pre_layout=0
X10 xcell1_q WL1 BL VSS sg13_lv_nmos ad=96f pd=0.98u as=66f ps=0.74u w=0.3u l=0.13u pre_layout=0
X11 BLB WL1 xcell1_qb VSS sg13_lv_nmos ad=66f pd=0.74u as=96f ps=0.98u w=0.3u l=0.13u pre_layout=0
X12 BL PCH_B VDD VDD sg13_lv_pmos ad=59f pd=0.74u as=0.104p ps=1.34u w=0.2u l=0.13u pre_layout=0
X13 VDD PCH_B BLB VDD sg13_lv_pmos ad=0.104p pd=1.34u as=59f ps=0.74u w=0.2u l=0.13u pre_layout=0
.ends col16
