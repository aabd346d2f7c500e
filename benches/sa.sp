Gombit sense threshold on the drawn column

* supply
vsupply supply 0 {vdd}
rsupply supply vdd 1

* the column's own bitlines around VDD - 150 mV, each line fed through 1 kohm into the column's BL
* or BLB port; the split of each trial's decisive sense (-138 mV on the way up, +138 mV on
* the way down), and 50 ps edges into and out of the trial's slot, whose split the
* control section sets
vcm cm 0 {vdd-0.15}
vinp inp_src cm pwl(0n -0.069
+ 1.2n -0.069 1.25n -0.069 2.75n -0.069 2.8n -0.069
+ 5.2n -0.069 5.25n -0.069 6.75n -0.069 6.8n -0.069
+ 9.2n -0.069 9.25n -0.069 10.75n -0.069 10.8n -0.069
+ 13.2n -0.069 13.25n -0.069 14.75n -0.069 14.8n -0.069
+ 17.2n -0.069 17.25n -0.069 18.75n -0.069 18.8n -0.069
+ 21.2n -0.069 21.25n -0.069 22.75n -0.069 22.8n -0.069
+ 25.2n -0.069 25.25n -0.069 26.75n -0.069 26.8n -0.069
+ 29.2n -0.069 29.25n -0.069 30.75n -0.069 30.8n -0.069
+ 33.2n -0.069 33.25n -0.069 34.75n -0.069 34.8n -0.069
+ 37.2n -0.069 37.25n -0.069 38.75n -0.069 38.8n -0.069
+ 41.2n -0.069 41.25n -0.069 42.75n -0.069 42.8n 0.069
+ 45.2n 0.069 45.25n 0.069 46.75n 0.069 46.8n 0.069
+ 49.2n 0.069 49.25n 0.069 50.75n 0.069 50.8n 0.069
+ 53.2n 0.069 53.25n 0.069 54.75n 0.069 54.8n 0.069
+ 57.2n 0.069 57.25n 0.069 58.75n 0.069 58.8n 0.069
+ 61.2n 0.069 61.25n 0.069 62.75n 0.069 62.8n 0.069
+ 65.2n 0.069 65.25n 0.069 66.75n 0.069 66.8n 0.069
+ 69.2n 0.069 69.25n 0.069 70.75n 0.069 70.8n 0.069
+ 73.2n 0.069 73.25n 0.069 74.75n 0.069 74.8n 0.069
+ 77.2n 0.069 77.25n 0.069 78.75n 0.069 78.8n 0.069
+ 81.2n 0.069 81.25n 0.069 82.75n 0.069 82.8n 0.069
+ 85.2n 0.069 85.25n 0.069 86.75n 0.069 86.8n 0.069)
rinp inp_src bl 1k
vinn inn_src cm pwl(0n 0.069
+ 1.2n 0.069 1.25n 0.069 2.75n 0.069 2.8n 0.069
+ 5.2n 0.069 5.25n 0.069 6.75n 0.069 6.8n 0.069
+ 9.2n 0.069 9.25n 0.069 10.75n 0.069 10.8n 0.069
+ 13.2n 0.069 13.25n 0.069 14.75n 0.069 14.8n 0.069
+ 17.2n 0.069 17.25n 0.069 18.75n 0.069 18.8n 0.069
+ 21.2n 0.069 21.25n 0.069 22.75n 0.069 22.8n 0.069
+ 25.2n 0.069 25.25n 0.069 26.75n 0.069 26.8n 0.069
+ 29.2n 0.069 29.25n 0.069 30.75n 0.069 30.8n 0.069
+ 33.2n 0.069 33.25n 0.069 34.75n 0.069 34.8n 0.069
+ 37.2n 0.069 37.25n 0.069 38.75n 0.069 38.8n 0.069
+ 41.2n 0.069 41.25n 0.069 42.75n 0.069 42.8n -0.069
+ 45.2n -0.069 45.25n -0.069 46.75n -0.069 46.8n -0.069
+ 49.2n -0.069 49.25n -0.069 50.75n -0.069 50.8n -0.069
+ 53.2n -0.069 53.25n -0.069 54.75n -0.069 54.8n -0.069
+ 57.2n -0.069 57.25n -0.069 58.75n -0.069 58.8n -0.069
+ 61.2n -0.069 61.25n -0.069 62.75n -0.069 62.8n -0.069
+ 65.2n -0.069 65.25n -0.069 66.75n -0.069 66.8n -0.069
+ 69.2n -0.069 69.25n -0.069 70.75n -0.069 70.8n -0.069
+ 73.2n -0.069 73.25n -0.069 74.75n -0.069 74.8n -0.069
+ 77.2n -0.069 77.25n -0.069 78.75n -0.069 78.8n -0.069
+ 81.2n -0.069 81.25n -0.069 82.75n -0.069 82.8n -0.069
+ 85.2n -0.069 85.25n -0.069 86.75n -0.069 86.8n -0.069)
rinn inn_src blb 1k

* the sense clock: a decisive and a trial pulse each trial, 1.5 ns apart, each the CLK-high half of
* the macro's 1.25 ns phase with 50 ps edges; the next trial's decisive pulse 2.5 ns after
* the trial pulse, so that Q has settled
vclk clk_src 0 pwl(0 0
+ 0.2n 0 0.25n {vdd} 0.825n {vdd} 0.875n 0 1.7n 0 1.75n {vdd} 2.325n {vdd} 2.375n 0
+ 4.2n 0 4.25n {vdd} 4.825n {vdd} 4.875n 0 5.7n 0 5.75n {vdd} 6.325n {vdd} 6.375n 0
+ 8.2n 0 8.25n {vdd} 8.825n {vdd} 8.875n 0 9.7n 0 9.75n {vdd} 10.325n {vdd} 10.375n 0
+ 12.2n 0 12.25n {vdd} 12.825n {vdd} 12.875n 0 13.7n 0 13.75n {vdd} 14.325n {vdd} 14.375n 0
+ 16.2n 0 16.25n {vdd} 16.825n {vdd} 16.875n 0 17.7n 0 17.75n {vdd} 18.325n {vdd} 18.375n 0
+ 20.2n 0 20.25n {vdd} 20.825n {vdd} 20.875n 0 21.7n 0 21.75n {vdd} 22.325n {vdd} 22.375n 0
+ 24.2n 0 24.25n {vdd} 24.825n {vdd} 24.875n 0 25.7n 0 25.75n {vdd} 26.325n {vdd} 26.375n 0
+ 28.2n 0 28.25n {vdd} 28.825n {vdd} 28.875n 0 29.7n 0 29.75n {vdd} 30.325n {vdd} 30.375n 0
+ 32.2n 0 32.25n {vdd} 32.825n {vdd} 32.875n 0 33.7n 0 33.75n {vdd} 34.325n {vdd} 34.375n 0
+ 36.2n 0 36.25n {vdd} 36.825n {vdd} 36.875n 0 37.7n 0 37.75n {vdd} 38.325n {vdd} 38.375n 0
+ 40.2n 0 40.25n {vdd} 40.825n {vdd} 40.875n 0 41.7n 0 41.75n {vdd} 42.325n {vdd} 42.375n 0
+ 44.2n 0 44.25n {vdd} 44.825n {vdd} 44.875n 0 45.7n 0 45.75n {vdd} 46.325n {vdd} 46.375n 0
+ 48.2n 0 48.25n {vdd} 48.825n {vdd} 48.875n 0 49.7n 0 49.75n {vdd} 50.325n {vdd} 50.375n 0
+ 52.2n 0 52.25n {vdd} 52.825n {vdd} 52.875n 0 53.7n 0 53.75n {vdd} 54.325n {vdd} 54.375n 0
+ 56.2n 0 56.25n {vdd} 56.825n {vdd} 56.875n 0 57.7n 0 57.75n {vdd} 58.325n {vdd} 58.375n 0
+ 60.2n 0 60.25n {vdd} 60.825n {vdd} 60.875n 0 61.7n 0 61.75n {vdd} 62.325n {vdd} 62.375n 0
+ 64.2n 0 64.25n {vdd} 64.825n {vdd} 64.875n 0 65.7n 0 65.75n {vdd} 66.325n {vdd} 66.375n 0
+ 68.2n 0 68.25n {vdd} 68.825n {vdd} 68.875n 0 69.7n 0 69.75n {vdd} 70.325n {vdd} 70.375n 0
+ 72.2n 0 72.25n {vdd} 72.825n {vdd} 72.875n 0 73.7n 0 73.75n {vdd} 74.325n {vdd} 74.375n 0
+ 76.2n 0 76.25n {vdd} 76.825n {vdd} 76.875n 0 77.7n 0 77.75n {vdd} 78.325n {vdd} 78.375n 0
+ 80.2n 0 80.25n {vdd} 80.825n {vdd} 80.875n 0 81.7n 0 81.75n {vdd} 82.325n {vdd} 82.375n 0
+ 84.2n 0 84.25n {vdd} 84.825n {vdd} 84.875n 0 85.7n 0 85.75n {vdd} 86.325n {vdd} 86.375n 0)
rclk clk_src clk 100

* sense enable: the CLK-high half of each 1.25 ns phase, through the two line drivers in parallel
* that drive SAE in the macro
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

.control
* bisection on the split in mV over +-138 mV, 9 halvings after the bracket's two ends
* (0.54 mV), 22 trials of 4 ns in one 88.2 ns transient from one operating
* point; the transient pauses after each trial while the next trial's split is set. A figure is
* printed only if every trial sensed in its cycle, the latch started from the decisive sense's
* level, the bitlines settled at the trial's split and Q ended at a rail
let half = vtop / 2
let rail = 0.1 * vtop
let failed = 0
let trial = 0
let pv = @vinp[pwl]
* a PWL vector holds time, value, time, value: the negative source keeps the times
let sign = 1 - 2 * (vector(length(pv)) % 2)

* the way up: Q low from a decisive sense at -138 mV before each trial;
* the bracket's low end -138 mV must leave Q, its high end +138 mV must turn it over
let lo = -138
let hi = 138
let q_start = 0
let q_turned = vtop
let found = -1e+09
let step = 0
repeat 11
  if failed eq 0
    * set the split of this trial in its two slots, and pause after its Q is read
    let x = (step eq 0) * lo + (step eq 1) * hi + (step gt 1) * (lo + hi) / 2
    let i = 8 * trial + 5
    let pv[i] = x / 2000
    let i = 8 * trial + 7
    let pv[i] = x / 2000
    let nv = pv * sign
    alter @vinp[pwl] = pv
    alter @vinn[pwl] = nv
    let t_dec = 0.2e-9 + trial * 4.0e-9
    let t_settled = t_dec + 1.5e-9
    let t_before = t_dec + 1.45e-9
    let t_after = t_dec + 3.95e-9
    let t_pause = t_dec + 3.96e-9
    delete all
    stop when time > $&t_pause
    if trial eq 0
      tran 0.1n 88.2n 0 0.1n
      set run_plot = $curplot
    else
      setplot $run_plot
      resume
    end

    * the trial sense's edge and the split there, the split as its clock starts to rise, and Q
    * before and after it
    let t_sense = -1e+09
    meas tran t_sense when v(sae)=$&half rise=1 td=$&t_settled
    let split_sense = -1e+09
    let split = (v(bl) - v(blb)) * 1000
    meas tran split_sense find split at=$&t_sense
    let split_settled = -1e+09
    meas tran split_settled find split at=$&t_settled
    let q_before = -1e+09
    meas tran q_before find v(q) at=$&t_before
    let q_after = -1e+09
    meas tran q_after find v(q) at=$&t_after
    setplot const
    let t_sense = {$run_plot}.t_sense
    let split_sense = {$run_plot}.split_sense
    let split_settled = {$run_plot}.split_settled
    let q_before = {$run_plot}.q_before
    let q_after = {$run_plot}.q_after

    * judge the trial
    let sensed = (t_sense gt t_settled) * (t_sense lt t_after) * (split_sense gt -5e+08) * (split_settled gt -5e+08) * (q_before gt -5e+08) * (q_after gt -5e+08)
    let ready = abs(q_before - q_start) le rail
    let held = abs(q_after - q_start) le rail
    let turned = abs(q_after - q_turned) le rail
    let settled = abs(split_settled - x) le 0.05
    if sensed eq 0
      echo "sa: the trial at $&x mV on the way up has no sense edge in its cycle or no Q level"
      let failed = 1
    else
      if ready eq 0
        echo "sa: before the trial at $&x mV on the way up Q is $&q_before V, not the level $&q_start V of a decisive sense"
        let failed = 1
      else
        if settled eq 0
          echo "sa: the split is $&split_settled mV as the trial sense at $&x mV starts (unsettled or swapped bitlines)"
          let failed = 1
        else
          if (held + turned) eq 0
            echo "sa: after the trial at $&x mV on the way up Q is $&q_after V, neither held nor turned over"
            let failed = 1
          end
        end
      end
    end
    if failed eq 0
      echo "sa: trial on the way up at $&x mV, sensed at $&split_sense mV: Q $&q_before to $&q_after V"
      if step eq 0
        if turned eq 1
          echo "sa: the low end of the bracket, $&x mV, turns Q over on the way up"
          let failed = 1
        end
      end
      if step eq 1
        if held eq 1
          echo "sa: the high end of the bracket, $&x mV, leaves Q on the way up"
          let failed = 1
        end
      end
      if step gt 0
        if turned eq 1
          let hi = x
          let found = split_sense
        else
          let lo = x
        end
      end
    end
  end
  let step = step + 1
  let trial = trial + 1
end
let threshold_up_mv = found

* the way down: Q high from a decisive sense at +138 mV before each trial;
* the bracket's low end +138 mV must leave Q, its high end -138 mV must turn it over
let lo = 138
let hi = -138
let q_start = vtop
let q_turned = 0
let found = -1e+09
let step = 0
repeat 11
  if failed eq 0
    * set the split of this trial in its two slots, and pause after its Q is read
    let x = (step eq 0) * lo + (step eq 1) * hi + (step gt 1) * (lo + hi) / 2
    let i = 8 * trial + 5
    let pv[i] = x / 2000
    let i = 8 * trial + 7
    let pv[i] = x / 2000
    let nv = pv * sign
    alter @vinp[pwl] = pv
    alter @vinn[pwl] = nv
    let t_dec = 0.2e-9 + trial * 4.0e-9
    let t_settled = t_dec + 1.5e-9
    let t_before = t_dec + 1.45e-9
    let t_after = t_dec + 3.95e-9
    let t_pause = t_dec + 3.96e-9
    delete all
    stop when time > $&t_pause
    if trial eq 0
      tran 0.1n 88.2n 0 0.1n
      set run_plot = $curplot
    else
      setplot $run_plot
      resume
    end

    * the trial sense's edge and the split there, the split as its clock starts to rise, and Q
    * before and after it
    let t_sense = -1e+09
    meas tran t_sense when v(sae)=$&half rise=1 td=$&t_settled
    let split_sense = -1e+09
    let split = (v(bl) - v(blb)) * 1000
    meas tran split_sense find split at=$&t_sense
    let split_settled = -1e+09
    meas tran split_settled find split at=$&t_settled
    let q_before = -1e+09
    meas tran q_before find v(q) at=$&t_before
    let q_after = -1e+09
    meas tran q_after find v(q) at=$&t_after
    setplot const
    let t_sense = {$run_plot}.t_sense
    let split_sense = {$run_plot}.split_sense
    let split_settled = {$run_plot}.split_settled
    let q_before = {$run_plot}.q_before
    let q_after = {$run_plot}.q_after

    * judge the trial
    let sensed = (t_sense gt t_settled) * (t_sense lt t_after) * (split_sense gt -5e+08) * (split_settled gt -5e+08) * (q_before gt -5e+08) * (q_after gt -5e+08)
    let ready = abs(q_before - q_start) le rail
    let held = abs(q_after - q_start) le rail
    let turned = abs(q_after - q_turned) le rail
    let settled = abs(split_settled - x) le 0.05
    if sensed eq 0
      echo "sa: the trial at $&x mV on the way down has no sense edge in its cycle or no Q level"
      let failed = 1
    else
      if ready eq 0
        echo "sa: before the trial at $&x mV on the way down Q is $&q_before V, not the level $&q_start V of a decisive sense"
        let failed = 1
      else
        if settled eq 0
          echo "sa: the split is $&split_settled mV as the trial sense at $&x mV starts (unsettled or swapped bitlines)"
          let failed = 1
        else
          if (held + turned) eq 0
            echo "sa: after the trial at $&x mV on the way down Q is $&q_after V, neither held nor turned over"
            let failed = 1
          end
        end
      end
    end
    if failed eq 0
      echo "sa: trial on the way down at $&x mV, sensed at $&split_sense mV: Q $&q_before to $&q_after V"
      if step eq 0
        if turned eq 1
          echo "sa: the low end of the bracket, $&x mV, turns Q over on the way down"
          let failed = 1
        end
      end
      if step eq 1
        if held eq 1
          echo "sa: the high end of the bracket, $&x mV, leaves Q on the way down"
          let failed = 1
        end
      end
      if step gt 0
        if turned eq 1
          let hi = x
          let found = split_sense
        else
          let lo = x
        end
      end
    end
  end
  let step = step + 1
  let trial = trial + 1
end
let threshold_down_mv = found

* end the transient
if failed eq 0
  delete all
  setplot $run_plot
  resume
  setplot const
end

* the worse threshold, and the trip point, the middle of the two
if failed eq 0
  let offset_mv = max(abs(threshold_up_mv), abs(threshold_down_mv))
  let trip_mv = (threshold_up_mv + threshold_down_mv) / 2
  let systematic_mv = abs(trip_mv)
  echo "threshold_up_mv = $&threshold_up_mv"
  echo "threshold_down_mv = $&threshold_down_mv"
  echo "offset_mv = $&offset_mv"
  echo "trip_mv = $&trip_mv"
  echo "systematic_mv = $&systematic_mv"
else
  echo "sa: no figure"
end
.endc
.end
