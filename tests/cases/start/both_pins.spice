* gombit_ctrl gate-level netlist in sg13g2_stdcell cells
.subckt gombit_ctrl CLK RST_N CEN WEN WLW1 WLW0 PCH_B WLEN SAE WE VDD VSS
vclktree VDD vdd_clktree 0
Xplace1 WLEN net1 VDD VSS sg13g2_buf_2
Xx_flop x x_b CLK y RST_N VDD VSS sg13g2_dfrbp_1
Xwrite_flop write half_b write_next RST_N VDD VSS sg13g2_dfrbpq_1
Xscan_flop q2 q2_b CLK x RST_N scd sce set_b VDD VSS sg13g2_sdfbbp_1
Xout_flop WE CLK x RST_N VDD VSS sg13g2_dfrbpq_1
Xsense_gate SAE CLK x VDD VSS sg13g2_lgcp_1
Cw_x x VSS 1e-15
.ends
