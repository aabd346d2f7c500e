* Kit cell pin orders for the SPICE writer's tests, one device each (fill has none)
.subckt sg13g2_and2_1 X A B VDD VSS
XN0 X A VSS VSS sg13_lv_nmos w=420.00n l=130.00n
.ends
.subckt sg13g2_buf_2 X A VDD VSS
XN0 X A VSS VSS sg13_lv_nmos w=640.00n l=130.00n
.ends
.subckt sg13g2_dfrbp_1 Q Q_N CLK D RESET_B VDD VSS
XN0 Q D VSS VSS sg13_lv_nmos w=420.00n l=130.00n
.ends
.subckt sg13g2_inv_1 Y A VDD VSS
XN0 Y A VSS VSS sg13_lv_nmos w=420.00n l=130.00n
.ends
.subckt sg13g2_lgcp_1 GCLK CLK GATE VDD VSS
XN0 GCLK CLK VSS VSS sg13_lv_nmos w=420.00n l=130.00n
.ends
.subckt sg13g2_nand2_1 Y A B VDD VSS
XN0 Y A VSS VSS sg13_lv_nmos w=420.00n l=130.00n
.ends
.subckt sg13g2_nor2_1 Y A B VDD VSS
XN0 Y A VSS VSS sg13_lv_nmos w=420.00n l=130.00n
.ends
.subckt sg13g2_fill_1 VDD VSS
.ends
