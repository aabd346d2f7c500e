Gombit sense amplifier threshold

* supply
vsupply supply 0 {vdd}
rsupply supply vdd 1

* bitlines: the split ramps up by 6 mV a sense cycle from -138 to +138 mV, then back down,
* around VDD - 150 mV, fed through 1 kohm into the bitline's capacitance
.param vcm={vdd-0.15}
vinp inp_src 0 pwl(0 {vcm-0.069} 10n {vcm-0.069} 67.5n {vcm+0.069} 72.5n {vcm+0.069} 130n {vcm-0.069})
rinp inp_src inp 1k
cinp inp 0 30f
vinn inn_src 0 pwl(0 {vcm+0.069} 10n {vcm+0.069} 67.5n {vcm-0.069} 72.5n {vcm-0.069} 130n {vcm+0.069})
rinn inn_src inn 1k
cinn inn 0 30f

* sense enable: the CLK-high half of each 1.25 ns phase, through the line driver into its line
vclk clk_src 0 pulse(0 {vdd} 0.6n 50p 50p 0.575n 1.25n)
rclk clk_src clk 100
xdsae clk sae vdd 0 drv
csae sae 0 40f

* sense amplifier, latch and output into its load
xsa inp inn sae sp sn vdd 0 sa
xsrl sp sn q qb vdd 0 srl
xdout q y vdd 0 dout
cy y 0 10f
xload yl y vdd 0 sg13g2_inv_1
.ic v(q)=0 v(qb)={vdd}

* A metastable decision near the threshold stalls the default tolerance on some samples
.option reltol=1e-4

.csparam vtop={vdd}
.save v(inp) v(inn) v(sae) v(q)
.tran 0.1n 132.5n

.control
run
let half = vtop / 2
let split = v(inp) - v(inn)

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

let threshold_up_mv = split_set * 1000
let threshold_down_mv = split_clear * 1000
let offset_mv = max(abs(threshold_up_mv), abs(threshold_down_mv))
echo "threshold_up_mv = $&threshold_up_mv"
echo "threshold_down_mv = $&threshold_down_mv"
echo "offset_mv = $&offset_mv"
.endc
.end
