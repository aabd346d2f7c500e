* Gombit core: array, periphery, line drivers and wire loads
* The sequencer's four outputs enter through the line drivers. Wire loads are estimates until the
* column is extracted, and sit here, never inside a leaf. Wire resistance (under 60 ohm on any line)
* is left out.

.subckt gombit_core PCH_B WLEN SAE WE A0 A1 A2 A3
+ D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15
+ Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15 VDD VSS
* line drivers
xdpch PCH_B pchb_line VDD VSS drv
xdwlen WLEN wlen_line VDD VSS drv
xdsae SAE sae_line VDD VSS drv
xdwe WE we_line VDD VSS drv

* control wires, about 70 um across 16 columns
cpch pchb_line VSS 10f
csae sae_line VSS 10f
cwe we_line VSS 10f
* predecoder feed
cwlen wlen_line VSS 3f

* decoder
xrow A0 A1 A2 A3 wlen
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 VDD VSS rowdec

* wordline wires, about 60 um across 16 cells
cwl0 wl0 VSS 8f
cwl1 wl1 VSS 8f
cwl2 wl2 VSS 8f
cwl3 wl3 VSS 8f
cwl4 wl4 VSS 8f
cwl5 wl5 VSS 8f
cwl6 wl6 VSS 8f
cwl7 wl7 VSS 8f
cwl8 wl8 VSS 8f
cwl9 wl9 VSS 8f
cwl10 wl10 VSS 8f
cwl11 wl11 VSS 8f
cwl12 wl12 VSS 8f
cwl13 wl13 VSS 8f
cwl14 wl14 VSS 8f
cwl15 wl15 VSS 8f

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

* bitline wires, about 60 um of Metal2 each
cbl0 bl0 VSS 8f
cblb0 blb0 VSS 8f
cbl1 bl1 VSS 8f
cblb1 blb1 VSS 8f
cbl2 bl2 VSS 8f
cblb2 blb2 VSS 8f
cbl3 bl3 VSS 8f
cblb3 blb3 VSS 8f
cbl4 bl4 VSS 8f
cblb4 blb4 VSS 8f
cbl5 bl5 VSS 8f
cblb5 blb5 VSS 8f
cbl6 bl6 VSS 8f
cblb6 blb6 VSS 8f
cbl7 bl7 VSS 8f
cblb7 blb7 VSS 8f
cbl8 bl8 VSS 8f
cblb8 blb8 VSS 8f
cbl9 bl9 VSS 8f
cblb9 blb9 VSS 8f
cbl10 bl10 VSS 8f
cblb10 blb10 VSS 8f
cbl11 bl11 VSS 8f
cblb11 blb11 VSS 8f
cbl12 bl12 VSS 8f
cblb12 blb12 VSS 8f
cbl13 bl13 VSS 8f
cblb13 blb13 VSS 8f
cbl14 bl14 VSS 8f
cblb14 blb14 VSS 8f
cbl15 bl15 VSS 8f
cblb15 blb15 VSS 8f
.ends
