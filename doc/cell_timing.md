# The sense clock gate and the line drivers on transistors

The sequencer places sg13g2_lgcp_1, which the kit's Liberty marks dont_use, by hand as its sense
clock gate (the reason stands beside the instance in rtl/gombit_ctrl.sv). This record compares the
cell's transistor netlist (the kit's sg13g2_stdcell.spice) in ngspice with the kit's Liberty of the
same corner, on the arcs that the design relies on: CLK to GCLK, rising and falling, and the setup
of GATE before the CLK rise. It also gives the line driver's (cells/drv.sch) input capacitance and its
delay into each line, from which flow/gombit_ctrl.sdc takes its output loads and budgets.

Run: `python3 scripts/cell_timing.py --work build/cell_timing/final`, the script `make cell-timing`
runs, on the build of commit b4e68ba (its flow's timing reports give the slack column), 568 s on one
core. Conditions: the kit's slow corner (ss models, 1.08 V, 125 C) and fast corner (ff models,
1.32 V, -40 C), each against the Liberty of the same name. Inputs are straight ramps whose 20-80%
time is the Liberty's slew, delays count from 50% to 50%, as the Liberty's thresholds say; the grid
point is the first slew (0.0186 ns) and the loads 1 fF and 23.4 fF. A setup is found by bisection
(12 steps between -0.3 and 0.7 ns): for a rising GATE, the least lead of GATE before CLK for which
GCLK rises within 10% of its delay with a long lead, and the least lead that opens the gate at all;
for a falling GATE, the least lead for which GCLK stays under 10% of the supply. The line drivers
run at the slow corner into their lines' real loads: 16 extracted columns on PCH_B, SAE (two drivers)
and WE, and the row decoder with 3 fF of wire on WLEN, from a 0.1 ns input ramp.

The script's output:

### sg13g2_lgcp_1 on transistors against the kit's Liberty, in ns

| corner | figure | ngspice | Liberty | verdict |
|---|---|---|---|---|
| slow | CLK to GCLK rise, slew 0.0186 ns, load 1 fF | 0.1128 | 0.1129 | holds |
| slow | CLK to GCLK fall, slew 0.0186 ns, load 1 fF | 0.0905 | 0.0905 | holds |
| slow | CLK to GCLK rise, slew 0.0186 ns, load 23.4 fF | 0.2204 | 0.2206 | holds |
| slow | CLK to GCLK fall, slew 0.0186 ns, load 23.4 fF | 0.1828 | 0.1828 | holds |
| slow | GATE setup, rising, GCLK within 10% of its delay, slews 0.0186 ns | 0.1521 | 0.1198 | holds; the flow's slack on the gate is 0.1003 ns |
| slow | GATE setup, rising, least lead that opens the gate, slews 0.0186 ns | 0.0860 | 0.1198 | holds; at the Liberty's setup GCLK comes 34.3 ps late |
| slow | GATE setup, falling, GCLK under 10% of the supply, slews 0.0186 ns | 0.0772 | 0.0877 | holds |
| fast | CLK to GCLK rise, slew 0.0186 ns, load 1 fF | 0.0500 | 0.0528 | holds |
| fast | CLK to GCLK fall, slew 0.0186 ns, load 1 fF | 0.0410 | 0.0429 | holds |
| fast | CLK to GCLK rise, slew 0.0186 ns, load 23.4 fF | 0.0949 | 0.0979 | holds |
| fast | CLK to GCLK fall, slew 0.0186 ns, load 23.4 fF | 0.0787 | 0.0810 | holds |
| fast | GATE setup, rising, GCLK within 10% of its delay, slews 0.0186 ns | 0.0635 | 0.0520 | holds; the flow's slack on the gate is 0.7781 ns |
| fast | GATE setup, rising, least lead that opens the gate, slews 0.0186 ns | 0.0367 | 0.0520 | holds; at the Liberty's setup GCLK comes 12.5 ps late |
| fast | GATE setup, falling, GCLK under 10% of the supply, slews 0.0186 ns | 0.0325 | 0.0343 | holds |

### line driver (drv) at the slow condition: input capacitance in fF, delay to its line in ns

| line | drivers' input capacitance | delay rising | delay falling |
|---|---|---|---|
| pch_b | 2.83 (1 driver) | 0.1850 | 0.1853 |
| sae | 5.66 (2 drivers) | 0.1944 | 0.2020 |
| we | 2.83 (1 driver) | 0.2189 | 0.2423 |
| wlen | 2.83 (1 driver) | 0.1491 | 0.1472 |

What it shows:

- CLK to GCLK agrees with the Liberty within 1 ps at the slow corner and is 2 to 3 ps faster at the
  fast corner, at both loads.
- The falling GATE's setup is 10 ps (slow) and 2 ps (fast) shorter on transistors than in the
  Liberty, so the Liberty is on the safe side where a late enable would let SAE pulse.
- The rising GATE's Liberty setup (0.120 ns slow, 0.052 ns fast) is shorter than the lead at which
  GCLK comes within 10% of its delay (0.152 and 0.064 ns): the Liberty takes its setup nearer the
  point where the gate no longer opens (0.086 and 0.037 ns). An enable arriving exactly at the
  Liberty's setup still opens the gate, and SAE comes 34 ps (slow) or 13 ps (fast) late. The flow's
  setup slack on the gate's enable, 0.100 ns at the slow and 0.778 ns at the fast corner
  (flow/sta.tcl, 5% derate), covers the 32 ps and 12 ps between the two definitions, so the timing
  that signoff's flow rows pass also holds by the 10% criterion.
- The line drivers' input capacitance is 2.83 fF each: the SDC loads PCH_B, WLEN and WE with
  2.9 fF and SAE with 5.7 fF. SAE's budget is its drivers' 0.202 ns and WE's its driver's 0.242 ns
  (rounded up to 0.205 and 0.245 ns); PCH_B's release may come until 0.6 - 0.185 ns after the edge;
  WLEN keeps the access budget's 0.35 ns from WLEN to the far wordline, of which its driver takes
  0.149 ns (flow/gombit_ctrl.sdc).

Not compared: the hold of GATE, CLK's minimum pulse width, the cell's energy and leakage, and slews
other than the first grid point.
