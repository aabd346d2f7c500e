Gombit column: bitline split at sense enable, one-phase wordline

* the drawn column's neighbours, as schematics
.include build/ctrl/gombit_ctrl.spice
.include netlist/rowdec.spice
.include build/netlist/drv.spice
.include build/netlist/abuf.spice
.include build/netlist/nand2.spice
.include build/netlist/nand3.spice
.include build/netlist/inv.spice
.include build/netlist/wldrv.spice
.include build/netlist/bitcell.spice

* a path for the stack nodes between off transistors in the kit's latches, as in the macro decks
.option rshunt=1e12

* supply
vvdd vdd 0 {vdd}

* clock, reset and requests through kit buffers: reads with the one-phase wordline in every
* frame after reset, of row 15 in frame 1 and of row 14 in frame 2
vclk clk_src 0 pulse(0 {vdd} 1.225n 50p 50p 0.575n 1.25n)
rclk clk_src clk_in 100
xclk clk clk_in vdd 0 sg13g2_buf_4
vrst rst_src 0 pwl(0 0 2n 0 2.05n {vdd})
rrst rst_src rst_in 100
xrst rst_n rst_in vdd 0 sg13g2_buf_2
vhigh high_src 0 {vdd}
rhigh high_src high_in 100
xhigh high high_in vdd 0 sg13g2_buf_2
vlow low_src 0 0
rlow low_src low_in 100
xlow low low_in vdd 0 sg13g2_buf_2
va0 a0_src 0 pwl(0 {vdd} 18.125n {vdd} 18.175n 0)
ra0 a0_src a0_in 100
xa0 a0 a0_in vdd 0 sg13g2_buf_2

* sequencer, line drivers and decoder as in the macro
xctrl clk rst_n high low low high pch_b wlen sae we vdd 0 gombit_ctrl
xdpch pch_b pchb_line vdd 0 drv
xdwlen wlen wlen_line vdd 0 drv
xdsae sae sae_line vdd 0 drv
xdsae2 sae sae_line vdd 0 drv
xdwe we we_line vdd 0 drv
xrow a0 high high high wlen_line
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vdd 0 rowdec

* the column, data low, output into its load
xcol bl blb wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pchb_line we_line sae_line low q vdd 0 col16
cq q 0 10f
xload qload q vdd 0 sg13g2_inv_1

* the other 15 columns on wordline 15: their cells' access gates, and their wire at the
* 2.35 fF a column that the drawn column extracts to
xother0 vdd vdd wl15 vdd 0 bitcell
xother1 vdd vdd wl15 vdd 0 bitcell
xother2 vdd vdd wl15 vdd 0 bitcell
xother3 vdd vdd wl15 vdd 0 bitcell
xother4 vdd vdd wl15 vdd 0 bitcell
xother5 vdd vdd wl15 vdd 0 bitcell
xother6 vdd vdd wl15 vdd 0 bitcell
xother7 vdd vdd wl15 vdd 0 bitcell
xother8 vdd vdd wl15 vdd 0 bitcell
xother9 vdd vdd wl15 vdd 0 bitcell
xother10 vdd vdd wl15 vdd 0 bitcell
xother11 vdd vdd wl15 vdd 0 bitcell
xother12 vdd vdd wl15 vdd 0 bitcell
xother13 vdd vdd wl15 vdd 0 bitcell
xother14 vdd vdd wl15 vdd 0 bitcell
cwl_other wl15 0 35f

* cell 15 reads 0 against 14 cells holding 1, which leak into the bitline that must stay
* high; cell 14 then reads 1
.ic v(xcol.xcell15.q)=0 v(xcol.xcell15.qb)={vdd} v(xcol.xcell14.q)={vdd} v(xcol.xcell14.qb)=0
.ic v(xcol.xcell0.q)={vdd} v(xcol.xcell0.qb)=0 v(xcol.xcell1.q)={vdd} v(xcol.xcell1.qb)=0
.ic v(xcol.xcell2.q)={vdd} v(xcol.xcell2.qb)=0 v(xcol.xcell3.q)={vdd} v(xcol.xcell3.qb)=0
.ic v(xcol.xcell4.q)={vdd} v(xcol.xcell4.qb)=0 v(xcol.xcell5.q)={vdd} v(xcol.xcell5.qb)=0
.ic v(xcol.xcell6.q)={vdd} v(xcol.xcell6.qb)=0 v(xcol.xcell7.q)={vdd} v(xcol.xcell7.qb)=0
.ic v(xcol.xcell8.q)={vdd} v(xcol.xcell8.qb)=0 v(xcol.xcell9.q)={vdd} v(xcol.xcell9.qb)=0
.ic v(xcol.xcell10.q)={vdd} v(xcol.xcell10.qb)=0 v(xcol.xcell11.q)={vdd} v(xcol.xcell11.qb)=0
.ic v(xcol.xcell12.q)={vdd} v(xcol.xcell12.qb)=0 v(xcol.xcell13.q)={vdd} v(xcol.xcell13.qb)=0
.ic v(xcol.q_int)={vdd} v(xcol.qb_int)=0
.ic v(xother0.q)={vdd} v(xother0.qb)=0
.ic v(xother1.q)={vdd} v(xother1.qb)=0
.ic v(xother2.q)={vdd} v(xother2.qb)=0
.ic v(xother3.q)={vdd} v(xother3.qb)=0
.ic v(xother4.q)={vdd} v(xother4.qb)=0
.ic v(xother5.q)={vdd} v(xother5.qb)=0
.ic v(xother6.q)={vdd} v(xother6.qb)=0
.ic v(xother7.q)={vdd} v(xother7.qb)=0
.ic v(xother8.q)={vdd} v(xother8.qb)=0
.ic v(xother9.q)={vdd} v(xother9.qb)=0
.ic v(xother10.q)={vdd} v(xother10.qb)=0
.ic v(xother11.q)={vdd} v(xother11.qb)=0
.ic v(xother12.q)={vdd} v(xother12.qb)=0
.ic v(xother13.q)={vdd} v(xother13.qb)=0
.ic v(xother14.q)={vdd} v(xother14.qb)=0

.csparam vtop={vdd}
.save v(clk) v(bl) v(blb) v(sae_line) v(wl15) v(wl14) v(q) v(xcol.xcell15.q) v(xcol.xcell14.q)
.tran 0.1n 32.5n

.control
run
let half = vtop / 2

* split where SAE crosses half supply in the high half of P1: frame 1 at 13.75 ns, frame 2 at 23.75 ns
meas tran t_sense0 when v(sae_line)=$&half rise=1 td=13.2n
meas tran bl_sense0 find v(bl) at=$&t_sense0
meas tran blb_sense0 find v(blb) at=$&t_sense0
meas tran t_sense1 when v(sae_line)=$&half rise=1 td=23.2n
meas tran bl_sense1 find v(bl) at=$&t_sense1
meas tran blb_sense1 find v(blb) at=$&t_sense1
let split0_mv = (blb_sense0 - bl_sense0) * 1000
let split1_mv = (bl_sense1 - blb_sense1) * 1000
let split_mv = min(split0_mv, split1_mv)
echo "split0_mv = $&split0_mv"
echo "split1_mv = $&split1_mv"
echo "split_mv = $&split_mv"

* sense enable to Q at half supply, falling then rising
meas tran t_q0 when v(q)=$&half fall=1 td=13.2n
meas tran t_q1 when v(q)=$&half rise=1 td=23.2n
let t_sense_q0_ns = (t_q0 - t_sense0) * 1e9
let t_sense_q1_ns = (t_q1 - t_sense1) * 1e9
echo "t_sense_q0_ns = $&t_sense_q0_ns"
echo "t_sense_q1_ns = $&t_sense_q1_ns"

* both reads return their data and leave their cells holding it
meas tran q0_end find v(q) at=21.9n
meas tran q1_end find v(q) at=31.9n
meas tran cell15_end find v(xcol.xcell15.q) at=31.9n
meas tran cell14_end find v(xcol.xcell14.q) at=31.9n
let read_errors = (q0_end gt half) + (q1_end lt half) + (cell15_end gt half) + (cell14_end lt half)
echo "read_errors = $&read_errors"
.endc
.end
