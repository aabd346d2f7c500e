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
+ 1.2n -0.069 1.25n -0.069 3n -0.069 3.05n -0.069
+ 5.45n -0.069 5.5n -0.069 7.25n -0.069 7.3n -0.069
+ 9.7n -0.069 9.75n -0.069 11.5n -0.069 11.55n -0.069
+ 13.95n -0.069 14n -0.069 15.75n -0.069 15.8n -0.069
+ 18.2n -0.069 18.25n -0.069 20n -0.069 20.05n -0.069
+ 22.45n -0.069 22.5n -0.069 24.25n -0.069 24.3n -0.069
+ 26.7n -0.069 26.75n -0.069 28.5n -0.069 28.55n -0.069
+ 30.95n -0.069 31n -0.069 32.75n -0.069 32.8n -0.069
+ 35.2n -0.069 35.25n -0.069 37n -0.069 37.05n -0.069
+ 39.45n -0.069 39.5n -0.069 41.25n -0.069 41.3n -0.069
+ 43.7n -0.069 43.75n -0.069 45.5n -0.069 45.55n 0.069
+ 47.95n 0.069 48n 0.069 49.75n 0.069 49.8n 0.069
+ 52.2n 0.069 52.25n 0.069 54n 0.069 54.05n 0.069
+ 56.45n 0.069 56.5n 0.069 58.25n 0.069 58.3n 0.069
+ 60.7n 0.069 60.75n 0.069 62.5n 0.069 62.55n 0.069
+ 64.95n 0.069 65n 0.069 66.75n 0.069 66.8n 0.069
+ 69.2n 0.069 69.25n 0.069 71n 0.069 71.05n 0.069
+ 73.45n 0.069 73.5n 0.069 75.25n 0.069 75.3n 0.069
+ 77.7n 0.069 77.75n 0.069 79.5n 0.069 79.55n 0.069
+ 81.95n 0.069 82n 0.069 83.75n 0.069 83.8n 0.069
+ 86.2n 0.069 86.25n 0.069 88n 0.069 88.05n 0.069
+ 90.45n 0.069 90.5n 0.069 92.25n 0.069 92.3n 0.069)
rinp inp_src bl 1k
vinn inn_src cm pwl(0n 0.069
+ 1.2n 0.069 1.25n 0.069 3n 0.069 3.05n 0.069
+ 5.45n 0.069 5.5n 0.069 7.25n 0.069 7.3n 0.069
+ 9.7n 0.069 9.75n 0.069 11.5n 0.069 11.55n 0.069
+ 13.95n 0.069 14n 0.069 15.75n 0.069 15.8n 0.069
+ 18.2n 0.069 18.25n 0.069 20n 0.069 20.05n 0.069
+ 22.45n 0.069 22.5n 0.069 24.25n 0.069 24.3n 0.069
+ 26.7n 0.069 26.75n 0.069 28.5n 0.069 28.55n 0.069
+ 30.95n 0.069 31n 0.069 32.75n 0.069 32.8n 0.069
+ 35.2n 0.069 35.25n 0.069 37n 0.069 37.05n 0.069
+ 39.45n 0.069 39.5n 0.069 41.25n 0.069 41.3n 0.069
+ 43.7n 0.069 43.75n 0.069 45.5n 0.069 45.55n -0.069
+ 47.95n -0.069 48n -0.069 49.75n -0.069 49.8n -0.069
+ 52.2n -0.069 52.25n -0.069 54n -0.069 54.05n -0.069
+ 56.45n -0.069 56.5n -0.069 58.25n -0.069 58.3n -0.069
+ 60.7n -0.069 60.75n -0.069 62.5n -0.069 62.55n -0.069
+ 64.95n -0.069 65n -0.069 66.75n -0.069 66.8n -0.069
+ 69.2n -0.069 69.25n -0.069 71n -0.069 71.05n -0.069
+ 73.45n -0.069 73.5n -0.069 75.25n -0.069 75.3n -0.069
+ 77.7n -0.069 77.75n -0.069 79.5n -0.069 79.55n -0.069
+ 81.95n -0.069 82n -0.069 83.75n -0.069 83.8n -0.069
+ 86.2n -0.069 86.25n -0.069 88n -0.069 88.05n -0.069
+ 90.45n -0.069 90.5n -0.069 92.25n -0.069 92.3n -0.069)
rinn inn_src blb 1k

* the sense clock: a decisive and a trial pulse each trial, 1.75 ns apart, each the CLK-high half of
* the macro's 1.25 ns phase with 50 ps edges; the next trial's decisive pulse 2.5 ns after
* the trial pulse, so that Q has settled
vclk clk_src 0 pwl(0 0
+ 0.2n 0 0.25n {vdd} 0.825n {vdd} 0.875n 0 1.95n 0 2n {vdd} 2.575n {vdd} 2.625n 0
+ 4.45n 0 4.5n {vdd} 5.075n {vdd} 5.125n 0 6.2n 0 6.25n {vdd} 6.825n {vdd} 6.875n 0
+ 8.7n 0 8.75n {vdd} 9.325n {vdd} 9.375n 0 10.45n 0 10.5n {vdd} 11.075n {vdd} 11.125n 0
+ 12.95n 0 13n {vdd} 13.575n {vdd} 13.625n 0 14.7n 0 14.75n {vdd} 15.325n {vdd} 15.375n 0
+ 17.2n 0 17.25n {vdd} 17.825n {vdd} 17.875n 0 18.95n 0 19n {vdd} 19.575n {vdd} 19.625n 0
+ 21.45n 0 21.5n {vdd} 22.075n {vdd} 22.125n 0 23.2n 0 23.25n {vdd} 23.825n {vdd} 23.875n 0
+ 25.7n 0 25.75n {vdd} 26.325n {vdd} 26.375n 0 27.45n 0 27.5n {vdd} 28.075n {vdd} 28.125n 0
+ 29.95n 0 30n {vdd} 30.575n {vdd} 30.625n 0 31.7n 0 31.75n {vdd} 32.325n {vdd} 32.375n 0
+ 34.2n 0 34.25n {vdd} 34.825n {vdd} 34.875n 0 35.95n 0 36n {vdd} 36.575n {vdd} 36.625n 0
+ 38.45n 0 38.5n {vdd} 39.075n {vdd} 39.125n 0 40.2n 0 40.25n {vdd} 40.825n {vdd} 40.875n 0
+ 42.7n 0 42.75n {vdd} 43.325n {vdd} 43.375n 0 44.45n 0 44.5n {vdd} 45.075n {vdd} 45.125n 0
+ 46.95n 0 47n {vdd} 47.575n {vdd} 47.625n 0 48.7n 0 48.75n {vdd} 49.325n {vdd} 49.375n 0
+ 51.2n 0 51.25n {vdd} 51.825n {vdd} 51.875n 0 52.95n 0 53n {vdd} 53.575n {vdd} 53.625n 0
+ 55.45n 0 55.5n {vdd} 56.075n {vdd} 56.125n 0 57.2n 0 57.25n {vdd} 57.825n {vdd} 57.875n 0
+ 59.7n 0 59.75n {vdd} 60.325n {vdd} 60.375n 0 61.45n 0 61.5n {vdd} 62.075n {vdd} 62.125n 0
+ 63.95n 0 64n {vdd} 64.575n {vdd} 64.625n 0 65.7n 0 65.75n {vdd} 66.325n {vdd} 66.375n 0
+ 68.2n 0 68.25n {vdd} 68.825n {vdd} 68.875n 0 69.95n 0 70n {vdd} 70.575n {vdd} 70.625n 0
+ 72.45n 0 72.5n {vdd} 73.075n {vdd} 73.125n 0 74.2n 0 74.25n {vdd} 74.825n {vdd} 74.875n 0
+ 76.7n 0 76.75n {vdd} 77.325n {vdd} 77.375n 0 78.45n 0 78.5n {vdd} 79.075n {vdd} 79.125n 0
+ 80.95n 0 81n {vdd} 81.575n {vdd} 81.625n 0 82.7n 0 82.75n {vdd} 83.325n {vdd} 83.375n 0
+ 85.2n 0 85.25n {vdd} 85.825n {vdd} 85.875n 0 86.95n 0 87n {vdd} 87.575n {vdd} 87.625n 0
+ 89.45n 0 89.5n {vdd} 90.075n {vdd} 90.125n 0 91.2n 0 91.25n {vdd} 91.825n {vdd} 91.875n 0)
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
* (0.54 mV), 22 trials of 4.25 ns in one 93.7 ns transient from one operating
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
    let t_dec = 0.2e-9 + trial * 4.25e-9
    let t_settled = t_dec + 1.75e-9
    let t_before = t_dec + 1.7e-9
    let t_after = t_dec + 4.2e-9
    let t_pause = t_dec + 4.21e-9
    delete all
    stop when time > $&t_pause
    if trial eq 0
      tran 0.05n 93.7n 0 0.05n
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
    let t_dec = 0.2e-9 + trial * 4.25e-9
    let t_settled = t_dec + 1.75e-9
    let t_before = t_dec + 1.7e-9
    let t_after = t_dec + 4.2e-9
    let t_pause = t_dec + 4.21e-9
    delete all
    stop when time > $&t_pause
    if trial eq 0
      tran 0.05n 93.7n 0 0.05n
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
