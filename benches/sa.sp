Gombit sense threshold on the drawn column

* supply
vsupply supply 0 {vdd}
rsupply supply vdd 1

* the column's own bitlines: the split ramps up by 6 mV a sense cycle from -138 to +138 mV, then
* back down, around VDD - 150 mV, each line fed through 1 kohm into the column's BL or BLB port
.param vcm={vdd-0.15}
vinp inp_src 0 pwl(0 {vcm-0.069} 10n {vcm-0.069} 67.5n {vcm+0.069} 72.5n {vcm+0.069} 130n {vcm-0.069})
rinp inp_src bl 1k
vinn inn_src 0 pwl(0 {vcm+0.069} 10n {vcm+0.069} 67.5n {vcm-0.069} 72.5n {vcm-0.069} 130n {vcm+0.069})
rinn inn_src blb 1k

* sense enable: the CLK-high half of each 1.25 ns phase, through the two line drivers in parallel
* that drive SAE in the macro
vclk clk_src 0 pulse(0 {vdd} 0.6n 50p 50p 0.575n 1.25n)
rclk clk_src clk 100
xdsae clk sae vdd 0 drv
xdsae2 clk sae vdd 0 drv
* the other 15 columns on the SAE line: 6.75 fF each, the charge one drawn column's SAE pin takes
* on a 100 ps rising edge at tt over VDD (8.09 fC, extracted column with its wire, development run)
csae_other sae 0 101f

* the drawn column: wordlines low, precharge off, no write (WE low, D held low); its SR latch and
* output buffer drive Q into the macro's output load
xcol bl blb 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vdd 0 sae 0 q vdd 0 col16
cq q 0 10f
xload qload q vdd 0 sg13g2_inv_1

* cells in a checkerboard, so that as many hold 0 on BL as on BLB; the latch starts with Q low
.ic v(xcol.xcell0.q)=0 v(xcol.xcell0.qb)={vdd} v(xcol.xcell1.q)={vdd} v(xcol.xcell1.qb)=0
.ic v(xcol.xcell2.q)=0 v(xcol.xcell2.qb)={vdd} v(xcol.xcell3.q)={vdd} v(xcol.xcell3.qb)=0
.ic v(xcol.xcell4.q)=0 v(xcol.xcell4.qb)={vdd} v(xcol.xcell5.q)={vdd} v(xcol.xcell5.qb)=0
.ic v(xcol.xcell6.q)=0 v(xcol.xcell6.qb)={vdd} v(xcol.xcell7.q)={vdd} v(xcol.xcell7.qb)=0
.ic v(xcol.xcell8.q)=0 v(xcol.xcell8.qb)={vdd} v(xcol.xcell9.q)={vdd} v(xcol.xcell9.qb)=0
.ic v(xcol.xcell10.q)=0 v(xcol.xcell10.qb)={vdd} v(xcol.xcell11.q)={vdd} v(xcol.xcell11.qb)=0
.ic v(xcol.xcell12.q)=0 v(xcol.xcell12.qb)={vdd} v(xcol.xcell13.q)={vdd} v(xcol.xcell13.qb)=0
.ic v(xcol.xcell14.q)=0 v(xcol.xcell14.qb)={vdd} v(xcol.xcell15.q)={vdd} v(xcol.xcell15.qb)=0
.ic v(xcol.q_int)=0 v(xcol.qb_int)={vdd}

* A metastable decision near the threshold stalls the default tolerance on some samples
.option reltol=1e-4

.csparam vtop={vdd}
.save v(bl) v(blb) v(sae) v(q)
.tran 0.1n 132.5n

.control
run
let half = vtop / 2
let split = v(bl) - v(blb)

* split at the sense edge that set Q, on the way up
meas tran t_set when v(q)=$&half rise=1 td=8n
let td_set = t_set - 1n
meas tran t_sense_set when v(sae)=$&half rise=1 td=$&td_set
meas tran split_set find split at=$&t_sense_set

* and that cleared it, on the way down
meas tran t_clear when v(q)=$&half fall=1 td=70n
let td_clear = t_clear - 1n
meas tran t_sense_clear when v(sae)=$&half rise=1 td=$&td_clear
meas tran split_clear find split at=$&t_sense_clear

* the worse threshold, and the trip point: each threshold lies up to one 6 mV step past it on its own
* side, so the middle of the two lies within 3 mV of it
let threshold_up_mv = split_set * 1000
let threshold_down_mv = split_clear * 1000
let offset_mv = max(abs(threshold_up_mv), abs(threshold_down_mv))
let trip_mv = (threshold_up_mv + threshold_down_mv) / 2
let systematic_mv = abs(trip_mv)
echo "threshold_up_mv = $&threshold_up_mv"
echo "threshold_down_mv = $&threshold_down_mv"
echo "offset_mv = $&offset_mv"
echo "trip_mv = $&trip_mv"
echo "systematic_mv = $&systematic_mv"
.endc
.end
