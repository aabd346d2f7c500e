* gombit_ctrl gate-level netlist in sg13g2_stdcell cells
.subckt gombit_ctrl CLK RST_N CEN WEN WLW1 WLW0 PCH_B WLEN SAE WE VDD VSS
vclktree VDD vdd_clktree 0
Xplace1 WLEN net1 VDD VSS sg13g2_buf_2
Xsense_gate SAE CLK x VDD VSS sg13g2_lgcp_1
Cw_x x VSS 1e-15
.ends
