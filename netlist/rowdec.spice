* Gombit row decoder
* Static NAND decode with inverter wordline drivers. WLEN gates only the A1A0 predecoder, so
* the A3A2 lines are settled before the wordline is launched.

.subckt rowdec A0 A1 A2 A3 WLEN WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VDD VSS
* address buffers
xa0 A0 at0 af0 VDD VSS abuf
xa1 A1 at1 af1 VDD VSS abuf
xa2 A2 at2 af2 VDD VSS abuf
xa3 A3 at3 af3 VDD VSS abuf

* low predecoder, gated by WLEN
xpl0n WLEN af1 af0 pl0_b VDD VSS nand3
xpl1n WLEN af1 at0 pl1_b VDD VSS nand3
xpl2n WLEN at1 af0 pl2_b VDD VSS nand3
xpl3n WLEN at1 at0 pl3_b VDD VSS nand3
xpl0 pl0_b pl0 VDD VSS inv
xpl1 pl1_b pl1 VDD VSS inv
xpl2 pl2_b pl2 VDD VSS inv
xpl3 pl3_b pl3 VDD VSS inv

* high predecoder
xph0n af3 af2 ph0_b VDD VSS nand2
xph1n af3 at2 ph1_b VDD VSS nand2
xph2n at3 af2 ph2_b VDD VSS nand2
xph3n at3 at2 ph3_b VDD VSS nand2
xph0 ph0_b ph0 VDD VSS inv
xph1 ph1_b ph1 VDD VSS inv
xph2 ph2_b ph2 VDD VSS inv
xph3 ph3_b ph3 VDD VSS inv

* row gates and wordline drivers
xr0 pl0 ph0 wl0_b VDD VSS nand2
xr1 pl1 ph0 wl1_b VDD VSS nand2
xr2 pl2 ph0 wl2_b VDD VSS nand2
xr3 pl3 ph0 wl3_b VDD VSS nand2
xr4 pl0 ph1 wl4_b VDD VSS nand2
xr5 pl1 ph1 wl5_b VDD VSS nand2
xr6 pl2 ph1 wl6_b VDD VSS nand2
xr7 pl3 ph1 wl7_b VDD VSS nand2
xr8 pl0 ph2 wl8_b VDD VSS nand2
xr9 pl1 ph2 wl9_b VDD VSS nand2
xr10 pl2 ph2 wl10_b VDD VSS nand2
xr11 pl3 ph2 wl11_b VDD VSS nand2
xr12 pl0 ph3 wl12_b VDD VSS nand2
xr13 pl1 ph3 wl13_b VDD VSS nand2
xr14 pl2 ph3 wl14_b VDD VSS nand2
xr15 pl3 ph3 wl15_b VDD VSS nand2
xw0 wl0_b WL0 VDD VSS wldrv
xw1 wl1_b WL1 VDD VSS wldrv
xw2 wl2_b WL2 VDD VSS wldrv
xw3 wl3_b WL3 VDD VSS wldrv
xw4 wl4_b WL4 VDD VSS wldrv
xw5 wl5_b WL5 VDD VSS wldrv
xw6 wl6_b WL6 VDD VSS wldrv
xw7 wl7_b WL7 VDD VSS wldrv
xw8 wl8_b WL8 VDD VSS wldrv
xw9 wl9_b WL9 VDD VSS wldrv
xw10 wl10_b WL10 VDD VSS wldrv
xw11 wl11_b WL11 VDD VSS wldrv
xw12 wl12_b WL12 VDD VSS wldrv
xw13 wl13_b WL13 VDD VSS wldrv
xw14 wl14_b WL14 VDD VSS wldrv
xw15 wl15_b WL15 VDD VSS wldrv
.ends
