* Gombit core: array, periphery and line drivers
* The sequencer's four outputs enter through the line drivers. The core is drawn (layout/core.py),
* and every bench that places it simulates its extraction, which carries the wires' capacitance.

.subckt gombit_core PCH_B WLEN SAE WE A0 A1 A2 A3
+ D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15
+ Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15 VDD VSS
* line drivers
xdpch PCH_B pchb_line VDD VSS drv
xdwlen WLEN wlen_line VDD VSS drv
* SAE: two drivers in parallel; with one, the line's 20-80% rise took 192 ps at ss_cold and the
* slow edge slowed the sense amplifier's decision, so the one-phase read missed 2.5 ns; with two
* the edge takes 135 ps and the read 2.43 ns (development runs of the access bench at ss_cold)
xdsae SAE sae_line VDD VSS drv
xdsae2 SAE sae_line VDD VSS drv
xdwe WE we_line VDD VSS drv

* decoder
xrow A0 A1 A2 A3 wlen_line
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 VDD VSS rowdec

* columns, column 15 farthest from the decoder
xcol0 bl0 blb0 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pchb_line we_line sae_line D0 Q0 VDD VSS col16
xcol1 bl1 blb1 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pchb_line we_line sae_line D1 Q1 VDD VSS col16
xcol2 bl2 blb2 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pchb_line we_line sae_line D2 Q2 VDD VSS col16
xcol3 bl3 blb3 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pchb_line we_line sae_line D3 Q3 VDD VSS col16
xcol4 bl4 blb4 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pchb_line we_line sae_line D4 Q4 VDD VSS col16
xcol5 bl5 blb5 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pchb_line we_line sae_line D5 Q5 VDD VSS col16
xcol6 bl6 blb6 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pchb_line we_line sae_line D6 Q6 VDD VSS col16
xcol7 bl7 blb7 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pchb_line we_line sae_line D7 Q7 VDD VSS col16
xcol8 bl8 blb8 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pchb_line we_line sae_line D8 Q8 VDD VSS col16
xcol9 bl9 blb9 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pchb_line we_line sae_line D9 Q9 VDD VSS col16
xcol10 bl10 blb10 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pchb_line we_line sae_line D10 Q10 VDD VSS col16
xcol11 bl11 blb11 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pchb_line we_line sae_line D11 Q11 VDD VSS col16
xcol12 bl12 blb12 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pchb_line we_line sae_line D12 Q12 VDD VSS col16
xcol13 bl13 blb13 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pchb_line we_line sae_line D13 Q13 VDD VSS col16
xcol14 bl14 blb14 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pchb_line we_line sae_line D14 Q14 VDD VSS col16
xcol15 bl15 blb15 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pchb_line we_line sae_line D15 Q15 VDD VSS col16

.ends
