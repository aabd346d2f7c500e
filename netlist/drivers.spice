* Gombit line drivers
* The sequencer's four outputs onto the control lines across 16 columns; SAE has two drivers in
* parallel, whose edge the one-phase read needs at ss_cold (see the core's netlist).

.subckt drivers PCH_B WLEN SAE WE pchb_line wlen_line sae_line we_line VDD VSS
xdpch PCH_B pchb_line VDD VSS drv
xdwlen WLEN wlen_line VDD VSS drv
xdsae SAE sae_line VDD VSS drv
xdsae2 SAE sae_line VDD VSS drv
xdwe WE we_line VDD VSS drv
.ends
