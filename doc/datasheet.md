# Gombit datasheet

Gombit is a 16-word by 16-bit single-port 6T SRAM macro for IHP SG13G2, built from sg13_lv devices
at 1.2 V. It is meant as the scratchpad beside a processor core's register file. A read or a write
takes one 10 ns access, counted in eight 1.25 ns phases of an 800 MHz clock, and a read returns its
data within 4.0 ns of the access's start at every corner on the extracted column. The cell is
sized against read static noise margin, against the critical amplitude of a 3 ns current pulse that
drains its high node (the dynamic noise margin of "Static and Dynamic Stability Criteria of 6T SRAM
Bit Cell", sections II and III), and against a 150 mV supply droop, so that it keeps its data while
the logic around it switches.

Every figure in this datasheet names the run that made it and says whether it comes from the timed
model, from schematics or from the drawn and extracted column.

## Operating conditions

| parameter | min | typ | max | unit |
|---|---|---|---|---|
| VDD | 1.08 | 1.2 | 1.32 | V |
| temperature | -40 | 27 | 85 | C |
| CLK frequency | | 800 | 800 | MHz |
| access rate | | 100 | 100 | MHz |
| CLK duty cycle | | 50 | | % |

SAE is the CLK-high half of its phase, so the clock's duty cycle sets the sense window. Every bench
runs a 50% clock and no other duty cycle was run. At ss_cold the sense amplifier takes 0.33 to
0.46 ns of the 0.625 ns high half (model bench, development run), and a slower SAE line driver
stopped the read there altogether (doc/failures.md), so a clock whose high half is shorter than
0.625 ns is not covered. The five corners of every table are tt (1.2 V, 27 C), ss_cold (1.08 V,
-40 C), ff_hot (1.32 V, 85 C), sf_cold (1.08 V, -40 C) and fs_hot (1.08 V, 85 C).

## Pins

| pin | direction | function |
|---|---|---|
| CLK | in | 800 MHz phase clock; each rising edge opens a phase |
| RST_N | in | asynchronous reset, active low; the first CLK edge after release opens P0 |
| CEN | in | access request, active high, sampled at the edge that opens P7 of the frame before the access |
| WEN | in | 1 for a write, 0 for a read, sampled with CEN |
| WLW[1:0] | in | wordline width in phases: 1, 2 or 3; 0 acts as 2; sampled with CEN |
| A[3:0] | in | row address |
| D[15:0] | in | write data; held through the CLK-high half of P(w) in a read and through P(w) in a write |
| Q[15:0] | out | read data, held until the next read's sense |
| VDD, VSS | supply | one supply for the array, the periphery and the sequencer |

Drive each input from a kit cell or an equivalent source, and load each Q with no more than 10 fF and
one kit-cell input, which is what the benches do. While RST_N is low no access starts and precharge
holds the bitlines at VDD.

### Input window

A must be stable from before the P7 edge that samples CEN to the end of the wordline and write
window, the edge that opens P(w), where w is the wordline width, and may change in phases P(w+1) to
P6. In a read, D must be stable from before the P7 edge through the CLK-high half of P(w), in which
SAE senses, and may change from the falling CLK edge in P(w) to P6. In a write, D is held as A is,
since the far wordline falls 0.48 to 1.07 ns after the P(w) edge (t_clk_wl_fall_ns in the table
below), after the falling CLK edge at every corner but ff_hot. An edge on D couples into both
floating bitlines of its column through the write driver's wiring (0.03 fF to BL and 0.12 fF to BLB
from D, 0.01 and 0.05 fF from its complement, in the extraction), so it is kept out of the sense
window. Back-to-back accesses at 100 MHz meet both windows. The access bench moves D at the falling
CLK edge in P1 of a one-phase read, the earliest this allows, while SAE is still high. The timed
model sets Q and the accessed rows to X when the window is broken: it checks A, and a write's D,
until the far wordline and WE are down, and a read's D until the falling CLK edge after SAE has
reached the far sense amplifier. The logic bench moves D at that edge in a one-phase and a two-phase
read, which must read correctly, and in a one-phase write, which must leave the row unknown.

### Stopping the clock

You may stop CLK, for any length of time, only after a P7 edge that sampled CEN low. Precharge then
holds both bitlines of every column at VDD, and the next rising edge opens P0 of a new frame. A clock
stopped anywhere else can leave the bitlines floating with a wordline about to open, and leakage at
85 C empties a floating bitline in microseconds, so the accessed cell can be overwritten when the
clock resumes. The clock-stop bench stops CLK for 2 us in the allowed state at ff_hot and reads
every row back without error (row clock_stop_hold below). The timed model sets the accessed row and
Q to X when the clock stops inside an access.

## Access timing

Times are counted from the CLK edge that opens P0, where the wordline is launched. The request is
sampled one phase earlier, so the read access from the sampling edge is 1.25 ns longer than the
figures below.

| WLW | wordline enable | SAE (reads) | WE (writes) | precharge off |
|---|---|---|---|---|
| 1 | P0 | CLK-high half of P1 | P0 | P7 to P1 |
| 2 | P0 to P1 | CLK-high half of P2 | P0 to P1 | P7 to P2 |
| 3 | P0 to P2 | CLK-high half of P3 | P0 to P2 | P7 to P3 |

SAE fires at the edge that ends the wordline window, through one clock gate, while the far wordline
falls through the decode path and the wordline driver. SAE therefore reaches the far sense amplifier
before the far wordline is down, and the bitline split is then still growing. The access bench
measures both times at each corner (steps in ns from the CLK edge: clock to WLEN, clock to the far
wordline's rise, clock to SAE at the sense amplifiers, and clock to the far wordline's fall; then the
smallest bitline split at SAE of the two far columns, in mV):

<!-- figures of access: typed out by scripts/bench_figures.py -->
| figure | tt | ss_cold | ff_hot | sf_cold | fs_hot |
|---|---|---|---|---|---|
| access.t_clk_wlen_ns | 0.4898 | 0.7697 | 0.3403 | 0.5861 | 0.6298 |
| access.t_clk_wl_ns | 0.7935 | 1.275 | 0.5504 | 0.9876 | 1.031 |
| access.t_clk_sae_ns | 0.2224 | 0.3531 | 0.1623 | 0.2827 | 0.2875 |
| access.t_clk_wl_fall_ns | 0.6642 | 1.072 | 0.4777 | 0.8479 | 0.8526 |
| access.split_wlw2_mv | 1193 | 1002 | 1310 | 1061 | 1070 |
| access.split_wlw1_mv | 1188 | 583 | 1306 | 1023 | 1021 |
<!-- end of figures -->

![A read of the far row at tt: CLK, the far wordline, SAE, the far column's bitlines and Q](read_waveform.png)

## Results

Every table in this datasheet that is marked as typed out comes from one run of the project's CI
(`.ci/run` on a clean clone of commit a04ec46), in which `signoff run` judged each row at every
corner the specification names; `make readme SIGNOFF_RUNS=...` types the tables out of that run's
output. "layout" means that the row ran on the drawn column's extraction in all 16 columns, with the
decoder, line drivers and sequencer as schematics (the sequencer as its synthesized netlist in that
run; the gate-level benches take the flow's routed netlist since commit b4e68ba, see Energy and
standby). "schematic" marks the rows on
the schematic cell and sense amplifier, as the specification asks. "model" rows give the timed
model's read access, and its error against a transistor read at the same corner. read_snm and
sense_offset give the judged side of mean and 3 sigma over 30 fixed-seed mismatch samples. The
logic and flow rows run once, at the typical corner's place in the table.

<!-- results of signoff/gombit.toml: typed out by scripts/results_table.py -->
| row | limit | tt | ss_cold | ff_hot | sf_cold | fs_hot | from |
|---|---|---|---|---|---|---|---|
| func_decode | ≤ 0 rows | 0 | 0 | 0 | 0 | 0 | schematic |
| access_data | ≤ 0 bits | 0 | 0 | 0 | 0 | 0 | schematic |
| access_wl_glitch | ≤ 100 mV | 9.861 | 17.68 | 14.39 | 9.507 | 7.821 | schematic |
| access_we_glitch | ≤ 100 mV | 22.07 | 17.99 | 26.77 | 21.49 | 18.87 | schematic |
| sense_offset, mean + 3 sigma | ≤ 100 mV | 51.12 | 38.39 | 65.31 | 38.43 | 51.57 | schematic |
| clock_stop_hold | ≤ 0 bits |  |  | 0 |  |  | schematic |
| energy_margin | ≤ 2.55 pJ | 2.68 |  |  |  |  | schematic |
| model_read_access | ≤ 4 ns | 3.223 | 3.68 | 3.017 | 3.403 | 3.45 | model, blocks on schematic |
| func_tt | ≤ 0 bits | 0 |  |  |  |  | schematic |
| func | ≤ 0 bits | 0 | 0 | 0 | 0 | 0 | schematic |
| read_access | ≤ 4 ns | 3.223 | 3.68 | 3.012 | 3.402 | 3.448 | schematic |
| droop_hold | ≤ 0 bits | 0 | 0 | 0 | 0 | 0 | schematic |
| dnm_pulse | ≥ 8 uA | 38.28 | 23.29 | 53.52 | 33.2 | 23.49 | schematic |
| read_snm, mean - 3 sigma | ≥ 30 mV | 213.3 | 214.7 | 190 | 225 | 173.1 | schematic |
| standby | ≤ 2 uA |  |  | 1.338 |  |  | schematic |
| energy | ≤ 3 pJ | 2.68 |  |  |  |  | schematic |
| model_agreement | ≤ 10 % | 0.0149 | 0.001359 | 0.173 | 0.02939 | 0.05075 | model, blocks on schematic |
| read_access_1ph (stretch) | ≤ 2.5 ns | 1.968 | 2.424 | 1.763 | 2.142 | 2.196 | schematic |
| write_margin (stretch) | ≥ 200 mV | 388.6 | 285.6 | 493.7 | 249.6 | 402.6 | schematic |
| logic_bench | ≤ 0 checks | 0 |  |  |  |  | RTL |
| logic_reset | ≤ 0 outputs | 0 |  |  |  |  | RTL |
| flow_drc | ≤ 0 violations | 0 |  |  |  |  | routed sequencer |
| flow_antenna | ≤ 0 violations | 0 |  |  |  |  | routed sequencer |
| flow_setup_slow | ≥ 0 ns | 0.0195 |  |  |  |  | routed sequencer |
| flow_hold_slow | ≥ 0 ns | 0.1561 |  |  |  |  | routed sequencer |
| flow_setup_fast | ≥ 0 ns | 0.3158 |  |  |  |  | routed sequencer |
| flow_hold_fast | ≥ 0 ns | 0.0672 |  |  |  |  | routed sequencer |
<!-- end of results table -->

The drawn column on its own (signoff/col16.toml): the bitline split at SAE and a write-read check on
the extracted netlist.

<!-- results of signoff/col16.toml: typed out by scripts/results_table.py -->
| row | limit | tt | ss_cold | ff_hot | sf_cold | fs_hot | from |
|---|---|---|---|---|---|---|---|
| column_split | ≥ 150 mV | 1177 | 398.9 | 1287 | 954.9 | 978.8 | layout |
| column_read | ≤ 0 errors | 0 | 0 | 0 | 0 | 0 | layout |
<!-- end of results table -->

![Read access and critical pulse at each corner](read_access_corners.png)

## The timed model

model/gombit_model.sv is a real-number, timed SystemVerilog model of the macro around the
sequencer's own RTL. The far wordline rises t_wl_rise after the P0 edge. While it is up and
precharge is off, the bitline split follows the column's measured split against the time since the
wordline's 50% rise: five (time, split) pairs, linear between them, from zero at the rise and held
after the last pair. SAE reaches the far sense amplifier t_sae after its edge. The sense amplifier
resolves after a delay interpolated in split from a four-point table if the split exceeds its
offset (otherwise its output is X), and Q moves t_q_rise or t_q_fall later.

The model also holds the cell's margins. A read of a row whose read SNM is below the
specification's 30 mV, or a write below its 200 mV of write margin, leaves the row and Q unknown.
A current pulse that drains a cell's high node flips the cell when its charge reaches the critical
charge at its width, interpolated linearly between the critical pulses measured at 0.5, 3 and 20 ns;
below 0.5 ns the charge is held and above 20 ns the current. At these widths the cell flips on
current more than on charge: the critical current at 0.5 ns lies 4% (tt) and 16% (ss_cold) above
the 3 ns one.

Every parameter is a required plusarg. A missing or unreadable one stops the model with an error
that names it, and the model prints each value it runs with ("gombit_model parameter NAME: VALUE").
The parameters are:

| parameter | meaning |
|---|---|
| vdd, phase_ns | supply in V, and the clock phase (the clock-stop limit is two phases) |
| t_wl_rise_ns, t_wl_fall_ns | P0 edge to the far wordline's 50% rise; P(w) edge to its 50% fall |
| t_sae_ns, t_pch_ns, t_we_ns | CLK edge to SAE, precharge and WE at the far column |
| offset_mv | sense amplifier offset the split must exceed |
| split_tN_ns, splitN_mv (N = 0 to 4) | the column's split table |
| sa_splitN_mv, sa_delayN_ns (N = 0 to 3) | sense delay against split |
| t_q_rise_ns, t_q_fall_ns | sense amplifier output to Q, through the SR latch and output buffer |
| snm_mv, wm_mv | read SNM and write margin of the cell |
| crit_widthN_ns, critN_ua (N = 0 to 2) | critical draining pulse at three widths |

The model bench (gombit/model.py) measures every parameter at the corner from block runs on the
same netlists that signoff simulates. The synthesized sequencer, line drivers and decoder drive the
load of 16 columns (each column's precharge, write driver, sense amplifier, one cell on the far row,
and the drawn column's wire capacitance on each line) and give the clock-to-line steps. The drawn
column alone gives the split and sense tables from ten reads, one of each polarity with SAE 0.08,
0.15, 0.3, 0.8 and 2.0 ns after the wordline's 50% rise, the wordline staying up through the sense
as in the macro, and the latch and output delays; it also measures the bitline capacitance and cell
current, which the bench prints but the model no longer uses. The cell benches give read SNM, write
margin and the critical pulse at the three widths. The offset is the sense amplifier bench's figure
at the corner (mean + 3 sigma over 30 samples in the CI run of commit a04ec46), since the model
bench does not run those samples again.

The bench writes the parameters to model.params in its run folder, runs the model's read bench with
them, and fails if the values the model printed differ from those it passed. It then compares the
model with a transistor read of the whole macro in three frames (after reset, a two-phase read of
the far row, a one-phase read of row 14, which turns Q over again). Its rows compare the whole read
(model_agreement), the time from the CLK edge that ends the wordline window to Q for both reads
(model_pw_q and model_pw_q_1ph, 10%), and the one-phase split at SAE (model_split_1ph, 15%). The
time after the wordline window is the part of the read that the two views do not share, since the
first 2.5 ns of the two-phase read are clock phases that both count alike.

The bench took 238 s alone at tt: 38 s for the periphery block, 8 s for the column, 78 s for the
cell margins (17, 24 and 36 s for the critical pulse at 0.5, 3 and 20 ns) and 112 s for the
transistor read. The one-phase read's frame costs 23 s of that read (ngspice's rusage on the same
deck cut to two frames and run alone: 105.5 s against 82.7 s, 995 against 690 accepted time
points, 5,037 against 3,448 iterations).

The table below gives the bench's figures from `signoff sim signoff/gombit.toml model --corner
CORNER` at tt, ss_cold and ff_hot (commit d928ce3; a rerun at tt on commit af7a726 gave the same figures), blocks on the schematic cells and the drawn
column's extraction, in ns, mV, uA and percent. split_1ph_itc_mv is the split that I x t / C from
the measured current and capacitance would give at the one-phase sense.

<!-- figures of model: typed out by scripts/bench_figures.py -->
| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| model.t_read_ns | 3.221 | 3.676 | 3.015 |
| model.t_read_tran_ns | 3.223 | 3.68 | 3.012 |
| model.access_err_pct | 0.04717 | 0.1073 | 0.1066 |
| model.t_pw_q_ns | 0.721 | 1.176 | 0.515 |
| model.t_pw_q_tran_ns | 0.7225 | 1.178 | 0.5117 |
| model.pw_q_err_pct | 0.2104 | 0.1418 | 0.6429 |
| model.t_pw_q_1ph_ns | 0.721 | 1.175 | 0.515 |
| model.t_pw_q_1ph_tran_ns | 0.7173 | 1.172 | 0.5126 |
| model.pw_q_1ph_err_pct | 0.5102 | 0.2765 | 0.4702 |
| model.split_1ph_mv | 1158 | 610.9 | 1311 |
| model.split_1ph_tran_mv | 1187 | 572.9 | 1306 |
| model.split_1ph_itc_mv | 1200 | 889.1 | 1320 |
| model.split_1ph_err_pct | 2.479 | 6.638 | 0.3967 |
| model.t_wl_rise_ns | 0.7975 | 1.28 | 0.553 |
| model.t_sae_ns | 0.2302 | 0.3634 | 0.1692 |
| model.offset_mv | 51.12 | 38.39 | 65.31 |
| model.i_cell_ua | 56 | 38.78 | 71.84 |
| model.c_bl_ff | 14.42 | 14.52 | 14.33 |
| model.split0_mv | 162.1 | 39.22 | 381 |
| model.split1_mv | 490.8 | 190.7 | 808.7 |
| model.sa_delay0_ns | 0.2005 | 0.3376 | 0.1479 |
| model.t_q_rise_ns | 0.2905 | 0.4808 | 0.1991 |
| model.t_q_fall_ns | 0.1899 | 0.3108 | 0.1347 |
| model.crit0_ua | 39.65 | 26.95 | 54.69 |
| model.crit1_ua | 38.28 | 23.29 | 53.52 |
| model.crit2_ua | 38.09 | 23.05 | 53.32 |
<!-- end of figures -->

## Energy and standby

Energy per access at tt, reads and writes alternating with every Q turning over, two-phase
wordline, in pJ. e_access_pj is the whole: the VDD charge and the charge the sequencer's CLK pins
draw from the clock driver. The split gives the sequencer's cells, its CLK pins, and the array with
its periphery (columns, decoder and line drivers). The table comes from the CI run with the
synthesized sequencer. On the routed one (`signoff sim signoff/gombit.toml energy --corner tt`,
commit b4e68ba) the macro draws 2.838 pJ: sequencer 1.382, clock tree 0 (the flow leaves CLK
unbuffered), CLK pins 0.166, clock wiring 0.057, array 1.233 pJ; the standby current at ff_hot is
1.363 uA (`signoff sim signoff/gombit.toml standby --corner ff_hot`, same commit).

<!-- figures of energy: typed out by scripts/bench_figures.py -->
| figure | tt |
|---|---|
| energy.e_access_pj | 2.68 |
| energy.e_seq_pj | 1.267 |
| energy.e_clock_pins_pj | 0.1804 |
| energy.e_array_pj | 1.233 |
<!-- end of figures -->

Standby current at ff_hot (1.32 V, 85 C), clock stopped after an idle frame, every cell, latch and
bitline at a rail, in uA:

<!-- figures of standby: typed out by scripts/bench_figures.py -->
| figure | ff_hot |
|---|---|
| standby.i_standby_ua | 1.338 |
<!-- end of figures -->

With the clock running and no access, the sequencer's two free-running flip-flops and clock gate
draw current on every edge; that idle figure was not measured.

## Area

The drawn column is 5.20 um wide and 40.53 um tall between its rail centres, 210.8 um2 or 13.2 um2 a
bit; signoff reports its bounding box, with the well and rail overhang shared with a neighbour, as
234.2 um2. The bitcell is 5.20 by 1.18 um (6.1 um2), drawn under the kit's ordinary logic rules; an
end row under row 0, its wordline and one node held at VSS, gives BL and BLB the same end contacts.
Sixteen column frames make an array of about 3,370 um2; the decoder, line drivers and sequencer are
not drawn, so the macro's area is not known.

![The drawn column, cells at the top, then precharge, write driver, sense amplifier, latch and output buffer](col16_layout.png)

## Cell sizing

The cell has a 0.5 um pull-down, a 0.3 um access device and a 0.15 um pull-up, all at the kit's
0.13 um length: a cell ratio (PD/AX) of 1.67 and a pull-up ratio (PU/AX) of 0.5. The cell sizing
sweep (`make sizing`, recorded in doc/sizing.md, run of 2026-12-26 on schematic cells with the
drawn column's bitline and wordline wires) measured read SNM and the critical pulse at fs_hot, and
the write margin and read current at sf_cold, for 45 cells: pull-down 0.4 to 0.6 um, access 0.2 to
0.4 um and pull-up 0.15 to 0.3 um.

| cell (PD / AX / PU, um) | read SNM, mean - 3 sigma | critical pulse | write margin | read current |
|---|---|---|---|---|
| 0.5 / 0.3 / 0.15 (chosen) | 173.1 mV | 23.49 uA | 249.6 mV | 47.7 uA |
| 0.4 / 0.3 / 0.15 | 147.4 mV | 23.34 uA | 260.6 mV | 43.0 uA |
| 0.6 / 0.3 / 0.15 | 194.4 mV | 23.63 uA | 240.6 mV | 51.3 uA |
| 0.5 / 0.25 / 0.15 | 177.8 mV | 23.49 uA | 226.6 mV | 43.8 uA |
| 0.5 / 0.35 / 0.15 | 169.3 mV | 23.49 uA | 271.6 mV | 51.6 uA |
| 0.5 / 0.3 / 0.2 | 171.9 mV | 23.83 uA | 265.6 mV | 47.7 uA |
| 0.5 / 0.3 / 0.3 | 180.6 mV | 32.47 uA | 234.6 mV | 47.7 uA |

The sizes were chosen for these reasons:

- Read SNM and the critical pulse never bind on this grid. The lowest read SNM is 135 mV against
  the 30 mV row, and the lowest critical pulse is 23.3 uA against the 8 uA row.
- The write margin binds everywhere. A wider pull-down buys read SNM and read current but costs
  write margin, so the pull-down stays at 0.5 um, where read SNM keeps more than five times its row.
- The access device sets the read current, which sets the bitline split and the read energy, and
  the write margin. At 0.3 um the pull-up ratio is 0.5 and the write margin 249.6 mV, which meets
  the 200 mV stretch row and falls 0.4 mV short of the project's 250 mV aim.
- The pull-up stays at the kit's minimum. In this kit a 0.2 um PMOS is barely stronger than a
  0.15 um one (28.8 against 28.4 uA at fs_hot, a narrow-width effect), so it wrote more easily in
  the sweep (265.6 mV) for 1.2 mV of read SNM. Only a 0.3 um pull-up raises the critical pulse
  (to 32.5 uA), and it costs 15 mV of write margin that the cell does not have to spare.
- A 0.35 um access device or a 0.2 um pull-up would meet the 250 mV aim. Neither was taken: the
  cell is drawn and extracted at its present size, and every row holds with it.

![Read SNM butterfly of the chosen cell at fs_hot, the worst corner for read SNM](snm_butterfly.png)

## What was not measured

- The decoder, line drivers and the macro's floor plan are not drawn, so their wires are estimates
  and the macro's area is unknown.
- The clock's duty cycle was held at 50%; no bench varied it.
- The idle current with the clock running was not measured.
- The tables come from a CI run with the synthesized sequencer; on the routed one only development
  runs were made: the access bench at every corner (README), energy at tt, standby at ff_hot and
  the model at tt and ss_cold.
- The model resolves against the sense amplifier bench's offset at its corner from the CI run of
  commit a04ec46, which is judged on the schematic sense amplifier; the drawn sense amplifier's
  systematic offset is not in it.
- Noise: ngspice's devices are silent in transient, so no bench includes device noise.
- The 64-row bank with a column multiplexer and replica-bitline timing is later work.
