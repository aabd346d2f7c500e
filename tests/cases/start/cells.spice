* kit cells' port lines, as the kit's SPICE writes them
.subckt sg13g2_dfrbp_1 Q Q_N CLK D RESET_B VDD VSS
.ends
.subckt sg13g2_dfrbpq_1 Q CLK D RESET_B VDD VSS
.ends
.subckt sg13g2_sdfbbp_1 Q Q_N CLK D RESET_B SCD SCE SET_B VDD VSS
.ends
.subckt sg13g2_dfsbp_1 Q Q_N CLK D SET_B VDD VSS
.ends
.subckt sg13g2_dlhq_1 Q D GATE VDD VSS
.ends
.subckt sg13g2_buf_2 X A VDD VSS
.ends
.subckt sg13g2_lgcp_1 GCLK CLK GATE VDD VSS
.ends
