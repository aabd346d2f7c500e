* Sequencer co-simulation view
.subckt gombit_ctrl_cosim CLK RST_N CEN WEN WLW1 WLW0 PCH_B WLEN SAE WE VDD VSS

* Sample the pins at half supply
* One threshold for both levels leaves no unknown band, since an X on CLK
* would give the RTL two rising edges per clock.
.model ctrl_sample adc_bridge (in_low={vdd/2} in_high={vdd/2}
+ rise_delay=1p fall_delay=1p)
asample [CLK RST_N CEN WEN WLW1 WLW0]
+ [clock_d reset_d request_d write_d width1_d width0_d] ctrl_sample

* Run the RTL in Icarus
.model ctrl_rtl d_cosim (simulation="ivlng" delay=40p
+ sim_args=["$ROOT/build/ctrl/gombit_ctrl.vvp"])
artl [clock_d reset_d request_d write_d width1_d width0_d]
+ [precharge_d wordline_d sense_d write_enable_d] ctrl_rtl

* Bring the outputs back to volts
.model ctrl_drive dac_bridge (out_low=0 out_high={vdd} out_undef={vdd/2}
+ input_load=1f t_rise=50p t_fall=50p)
.model ctrl_drive_inverted dac_bridge (out_low={vdd} out_high=0 out_undef={vdd/2}
+ input_load=1f t_rise=50p t_fall=50p)
adrive [sense_d write_enable_d] [sense_a write_enable_a] ctrl_drive
adrive_inverted [precharge_d wordline_d] [precharge_a_b wordline_a_b] ctrl_drive_inverted

* Delay the decoded outputs behind SAE with kit buffers
* In the gate-level netlist WLEN, WE and PCH_B come a flip-flop and two gates
* after CLK, SAE one clock gate after it. Five buf_1 put CLK to WLEN within 4%
* of the gate-level figure at tt, and being kit cells they follow it across the
* corners: 444/429 ps at tt, 656/674 at ss_cold, 320/298 at ff_hot, 534/529 at
* sf_cold and 558/551 at fs_hot (co-simulated/gate-level, the sequencer alone
* into four line drivers, development runs).
xprecharge_delay0 precharge_1 precharge_a_b VDD VSS sg13g2_buf_1
xprecharge_delay1 precharge_2 precharge_1 VDD VSS sg13g2_buf_1
xprecharge_delay2 precharge_3 precharge_2 VDD VSS sg13g2_buf_1
xprecharge_delay3 precharge_4 precharge_3 VDD VSS sg13g2_buf_1
xprecharge_delay4 precharge_b precharge_4 VDD VSS sg13g2_buf_1
xwordline_delay0 wordline_1 wordline_a_b VDD VSS sg13g2_buf_1
xwordline_delay1 wordline_2 wordline_1 VDD VSS sg13g2_buf_1
xwordline_delay2 wordline_3 wordline_2 VDD VSS sg13g2_buf_1
xwordline_delay3 wordline_4 wordline_3 VDD VSS sg13g2_buf_1
xwordline_delay4 wordline_b wordline_4 VDD VSS sg13g2_buf_1
xwrite_delay0 write_1 write_enable_a VDD VSS sg13g2_buf_1
xwrite_delay1 write_2 write_1 VDD VSS sg13g2_buf_1
xwrite_delay2 write_3 write_2 VDD VSS sg13g2_buf_1
xwrite_delay3 write_4 write_3 VDD VSS sg13g2_buf_1
xwrite_delay4 write_enable write_4 VDD VSS sg13g2_buf_1

* Drive the pins from the gate-level output cells
* Spare inputs are tied so each cell passes one signal: nor2b with B_N high,
* nor3 with B and C low, and2 with B high, lgcp with GATE high.
Xprecharge PCH_B precharge_b VDD VDD VSS sg13g2_nor2b_1
Xwordline WLEN wordline_b VSS VSS VDD VSS sg13g2_nor3_1
Xsense SAE sense_a VDD VDD VSS sg13g2_lgcp_1
Xwrite WE write_enable VDD VDD VSS sg13g2_and2_1

.ends gombit_ctrl_cosim
