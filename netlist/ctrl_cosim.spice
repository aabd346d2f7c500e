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
+ [precharge_rtl wordline_rtl sense_d write_enable_rtl] ctrl_rtl

* Delay the decoded outputs behind SAE
* The gate-level netlist at tt puts WLEN, WE and PCH_B about 0.45 ns after
* CLK but SAE, one clock gate from CLK, only 0.13 ns after. Without this step
* every output would share the d_cosim delay and a read would get about
* 0.3 ns more bitline split before SAE than the real sequencer gives.
.model ctrl_decode d_buffer (rise_delay=350p fall_delay=350p input_load=1f)
aprecharge precharge_rtl precharge_d ctrl_decode
awordline wordline_rtl wordline_d ctrl_decode
awrite write_enable_rtl write_enable_d ctrl_decode

* Bring the outputs back to volts
.model ctrl_drive dac_bridge (out_low=0 out_high={vdd} out_undef={vdd/2}
+ input_load=1f t_rise=50p t_fall=50p)
.model ctrl_drive_inverted dac_bridge (out_low={vdd} out_high=0 out_undef={vdd/2}
+ input_load=1f t_rise=50p t_fall=50p)
adrive [precharge_d sense_d write_enable_d] [precharge_a sense_a write_enable_a] ctrl_drive
adrive_inverted [wordline_d] [wordline_a_b] ctrl_drive_inverted

* Drive the pins from the gate-level output cells
* Spare inputs are tied so each cell passes one signal: nand2b and and2 with
* B high, nand3 with B and C high on the inverted wordline, lgcp with GATE high.
Xprecharge PCH_B precharge_a VDD VDD VSS sg13g2_nand2b_1
Xwordline WLEN wordline_a_b VDD VDD VDD VSS sg13g2_nand3_1
Xsense SAE sense_a VDD VDD VSS sg13g2_lgcp_1
Xwrite WE write_enable_a VDD VDD VSS sg13g2_and2_1

.ends gombit_ctrl_cosim
