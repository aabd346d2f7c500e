* a two-cell column in the extracted netlist's form, for the load writer
.subckt col16 BL BLB WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PCH_B WE SAE D Q VDD VSS
X0 VSS xcell5_qb xcell5_q VSS sg13_lv_nmos ad=0.11p pd=0.94u as=96f ps=0.98u w=0.5u l=0.13u
Cw0 BL BLB 0.2f
Cw1 BL SAE 1e-16
Cw2 SAE VSS 2.5f
Cw3 WL15 VDD 1.5e-15
Cw4 PCH_B net7 0.4f
.ends
