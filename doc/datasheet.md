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
0.35 ns of the 0.625 ns high half to resolve splits of 38 to 1,080 mV (sa_delay0_ns to
sa_delay3_ns of the model bench, CI run of commit b6572b2), and a slower SAE line driver
stopped the read there altogether (doc/failures.md), so a clock whose high half is shorter than
0.625 ns is not covered. The five corners of every table are tt (1.2 V, 27 C), ss_cold (1.08 V,
-40 C), ff_hot (1.32 V, 85 C), sf_cold (1.08 V, -40 C) and fs_hot (1.08 V, 85 C).

## Pins

| pin | direction | function |
|---|---|---|
| CLK | in | 800 MHz phase clock; each rising edge opens a phase |
| RST_N | in | asynchronous reset, active low; the first CLK edge after release opens P0 |
| CEN | in | access request, active high; stable from before the edge that opens P7 of the frame before the access until the falling CLK edge in P7 (Input window) |
| WEN | in | 1 for a write, 0 for a read; loaded with CEN and held as CEN is |
| WLW[1:0] | in | wordline width in phases: 1, 2 or 3; 0 acts as 2; loaded with CEN and held as CEN is |
| A[3:0] | in | row address |
| D[15:0] | in | write data; held through the CLK-high half of P(w) in a read and through P(w) in a write |
| Q[15:0] | out | read data, held until the next read's sense |
| VDD, VSS | supply | one supply for the array, the periphery and the sequencer |

Drive each input from a kit cell or an equivalent source, and load each Q with no more than 10 fF and
one kit-cell input, which is what the benches do. While RST_N is low no access starts and precharge
holds the bitlines at VDD.

### Input window

CEN, WEN and WLW are not taken at the P7 edge itself. The request registers are clocked by the
sequencer's half-frame flip-flop, so they load about two flip-flop delays after the P7 edge. These
three pins must be stable from before the P7 edge until the falling CLK edge in P7; that window
covers the load at all five corners. Logic that changes CEN on that same CLK edge through an
ordinary flip-flop breaks the hold, and the macro loses an access or starts one that was not asked
for.

A must be stable from before the P7 edge of the request to the end of the wordline and write
window, the edge that opens P(w), where w is the wordline width, and may change in phases P(w+1) to
P6. In a read, D must be stable from before the P7 edge through the CLK-high half of P(w), in which
SAE senses, and may change from the falling CLK edge in P(w) to P6. In a write, D is held as A is,
since the far wordline falls 0.48 to 1.09 ns after the P(w) edge (t_clk_wl_fall_ns in the table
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
clock resumes. The clock-stop bench stops CLK for 2 us in the allowed state at ff_hot, reads row 0
through Q as the first access after the stop, and then requires every cell node of all 16 rows to be
within 10% of its rail (row clock_stop_hold below). The timed model sets the accessed row and
Q to X when the clock stops inside an access.

### Supply droop

The cell holds its data through a drop of the supply while another row is read. The droop bench
drops VDD by 150 mV for 2 ns: the source falls in 100 ps, stays 150 mV down for 1.9 ns and rises in
100 ps, and it feeds the macro through 1 ohm, so the macro's own current adds to the drop. The drop
starts at the P0 edge of a read of row 9, and the inputs' drivers sit on the same drooping supply.
Every cell node of all 16 rows must then be within 10% of its rail in P7 of the same frame (row
droop_hold). The bench also compares the read's Q with the stored word, but its sequencer is the
co-simulated RTL, whose delays do not follow VDD, so that comparison does not show what a read
during a droop returns.

With the sequencer's kit cells on the drooping supply, as on a chip, a read that overlaps the droop
fails at ss_cold, sf_cold and fs_hot: the lowered supply slows the sequencer's flip-flops and the
decode of the sense clock gate's enable until the enable reaches the gate after its latch has
closed, so SAE is lost or fires late, and Q keeps the previous word or takes a wrong one. The stored
data holds, and a read after the droop is right. No bench in CI runs this case.

## Access timing

Times are counted from the CLK edge that opens P0, where the wordline is launched. The request is
loaded in P7, one phase earlier (Input window), so the read access from the P7 edge is 1.25 ns
longer than the figures below.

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
| access.t_clk_wlen_ns | 0.443 | 0.6865 | 0.3137 | 0.5333 | 0.5655 |
| access.t_clk_wl_ns | 0.8219 | 1.329 | 0.5743 | 1.036 | 1.076 |
| access.t_clk_sae_ns | 0.2259 | 0.355 | 0.1599 | 0.2839 | 0.2938 |
| access.t_clk_wl_fall_ns | 0.6794 | 1.11 | 0.4805 | 0.8643 | 0.8755 |
| access.split_wlw2_mv | 1189 | 1075 | 1300 | 1072 | 1070 |
| access.split_wlw1_mv | 1188 | 455 | 1305 | 939.6 | 976.6 |
<!-- end of figures -->

![A read of the far row at tt: CLK, the far wordline, SAE, the far column's bitlines and Q](read_waveform.png)

## Results

Every table in this datasheet that is marked as typed out comes from one run of the project's CI
(`.ci/run` on a clean clone of commit faccbe3), in which `signoff run` judged each row at every
corner the specification names; `make readme SIGNOFF_RUNS=...` types the tables out of that run's
output. "verdict" is met or unmet over every corner that ran; an unmet row is marked **unmet**.
"extracted gombit_core, rest schematic" means that the row ran on the drawn core's extraction (16
columns, row decoder, line drivers and their wires), with the sequencer as the flow's routed
netlist (access, energy, standby, model) or as co-simulated RTL (function, droop, clock stop);
"extracted col16, rest schematic" marks the benches that place one drawn column (offset, critical
pulse, the model's blocks). "schematic" marks the rows on the schematic cell, as the specification
asks. "model" rows come from the timed model, with its parameters from block runs on the netlists
named. read_snm and sense_offset give the judged side of mean and 3 sigma over 30 fixed-seed
mismatch samples. The snm bench holds the bitlines only through the on precharge devices, and the
forced low node pulls its bitline well below VDD, so its read SNM lies above that of the usual
condition with both bitlines held at VDD, most at fs_hot. The logic, flow and rule rows run once,
at the typical corner's place in the table. Every row is met except the project's energy margin
(2.980 against 2.55 pJ), which is out of reach after the attempts recorded in doc/failures.md and
stays on the pending list; the specification's 3 pJ row holds.

<!-- results of signoff/gombit.toml: typed out by scripts/results_table.py -->
| row | limit | tt | ss_cold | ff_hot | sf_cold | fs_hot | verdict | from |
|---|---|---|---|---|---|---|---|---|
| func_decode | ≤ 0 rows | 0 | 0 | 0 | 0 | 0 | met | extracted gombit_core, rest schematic |
| func_inverse | ≤ 0 bits | 0 | 0 | 0 | 0 | 0 | met | extracted gombit_core, rest schematic |
| func_inverse_decode | ≤ 0 rows | 0 | 0 | 0 | 0 | 0 | met | extracted gombit_core, rest schematic |
| access_data | ≤ 0 bits | 0 | 0 | 0 | 0 | 0 | met | extracted gombit_core, rest schematic |
| access_wl_glitch | ≤ 100 mV | 16.14 | 12.98 | 22.73 | 14.97 | 12.72 | met | extracted gombit_core, rest schematic |
| access_we_glitch | ≤ 100 mV | 18.26 | 15.65 | 23.58 | 18.35 | 15.49 | met | extracted gombit_core, rest schematic |
| sense_offset, mean + 3 sigma | ≤ 100 mV | 45.73 | 42.86 | 57.06 | 39.51 | 47.59 | met | extracted col16, rest schematic |
| sense_systematic | ≤ 10 mV | 0.2681 | 0.5389 | 0.8027 | 0.27 | 0.5368 | met | extracted col16, rest schematic |
| clock_stop_hold | ≤ 0 bits |  |  | 0 |  |  | met | extracted gombit_core, rest schematic |
| energy_margin | ≤ 2.55 pJ | 2.98 |  |  |  |  | **unmet** | extracted gombit_core, rest schematic |
| model_pw_q | ≤ 10 % | 1.59 | 1.712 | 0.8614 | 2.016 | 1.775 | met | model, blocks on extracted col16, gombit_core, rest schematic |
| model_pw_q_1ph | ≤ 10 % | 1.346 | 1.949 | 1.576 | 2.374 | 1.852 | met | model, blocks on extracted col16, gombit_core, rest schematic |
| model_split_1ph | ≤ 15 % | 0.4352 | 6.268 | 0.08505 | 1.251 | 0.964 | met | model, blocks on extracted col16, gombit_core, rest schematic |
| model_read_access | ≤ 4 ns | 3.22 | 3.664 | 3.011 | 3.39 | 3.452 | met | model, blocks on extracted col16, gombit_core, rest schematic |
| latchup_ties | ≤ 0 pieces | 0 |  |  |  |  | met | configured |
| latchup_distance | ≤ 20 um | 9.955 |  |  |  |  | met | configured |
| wide_metal_space | ≤ 0 places | 0 |  |  |  |  | met | configured |
| func_tt | ≤ 0 bits | 0 |  |  |  |  | met | extracted gombit_core, rest schematic |
| func | ≤ 0 bits | 0 | 0 | 0 | 0 | 0 | met | extracted gombit_core, rest schematic |
| read_access | ≤ 4 ns | 3.232 | 3.683 | 3.015 | 3.408 | 3.469 | met | extracted gombit_core, rest schematic |
| droop_hold | ≤ 0 bits | 0 | 0 | 0 | 0 | 0 | met | extracted gombit_core, rest schematic |
| dnm_pulse | ≥ 8 uA | 38.28 | 23.39 | 53.52 | 33.25 | 23.49 | met | extracted col16, rest schematic |
| read_snm, mean - 3 sigma | ≥ 30 mV | 213.3 | 214.7 | 190 | 225 | 173.1 | met | schematic |
| standby | ≤ 2 uA |  |  | 1.48 |  |  | met | extracted gombit_core, rest schematic |
| energy | ≤ 3 pJ | 2.98 |  |  |  |  | met | extracted gombit_core, rest schematic |
| model_agreement | ≤ 10 % | 0.3605 | 0.5264 | 0.1492 | 0.5375 | 0.4987 | met | model, blocks on extracted col16, gombit_core, rest schematic |
| read_access_1ph (stretch) | ≤ 2.5 ns | 1.981 | 2.438 | 1.77 | 2.161 | 2.22 | met, stretch | extracted gombit_core, rest schematic |
| write_margin (stretch) | ≥ 200 mV | 388.6 | 285.6 | 493.7 | 249.6 | 402.6 | met, stretch | schematic |
| logic_bench | ≤ 0 checks | 0 |  |  |  |  | met | RTL |
| logic_reset | ≤ 0 outputs | 0 |  |  |  |  | met | RTL |
| flow_drc | ≤ 0 violations | 0 |  |  |  |  | met | routed sequencer |
| flow_antenna | ≤ 0 violations | 0 |  |  |  |  | met | routed sequencer |
| flow_setup_slow | ≥ 0 ns | 0.0278 |  |  |  |  | met | routed sequencer |
| flow_hold_slow | ≥ 0 ns | 0.1619 |  |  |  |  | met | routed sequencer |
| flow_setup_fast | ≥ 0 ns | 0.3582 |  |  |  |  | met | routed sequencer |
| flow_hold_fast | ≥ 0 ns | 0.0699 |  |  |  |  | met | routed sequencer |
<!-- end of results table -->

The drawn column on its own (signoff/col16.toml): the bitline split at SAE and a write-read check on
the extracted netlist.

<!-- results of signoff/col16.toml: typed out by scripts/results_table.py -->
| row | limit | tt | ss_cold | ff_hot | sf_cold | fs_hot | verdict | from |
|---|---|---|---|---|---|---|---|---|
| column_split | ≥ 150 mV | 1184 | 460.4 | 1293 | 918.7 | 968.7 | met | layout |
| column_read | ≤ 0 errors | 0 | 0 | 0 | 0 | 0 | met | layout |
<!-- end of results table -->

The drawn core on its own (signoff/core.toml): the bitline split at the far columns' sense
amplifiers in a one-phase read through the core's ports, and the same read's output word.

<!-- results of signoff/core.toml: typed out by scripts/results_table.py -->
| row | limit | tt | ss_cold | ff_hot | sf_cold | fs_hot | verdict | from |
|---|---|---|---|---|---|---|---|---|
| core_split | ≥ 150 mV | 1192 | 684.6 | 1307 | 985.1 | 1029 | met | layout |
| core_read | ≤ 0 bits | 0 | 0 | 0 | 0 | 0 | met | layout |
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
same netlists that signoff simulates. The routed sequencer, line drivers and decoder drive the
load of 16 columns (each column's precharge, write driver, sense amplifier, one cell on the far row,
and the drawn column's wire capacitance on each line) and give the clock-to-line steps. The drawn
column alone gives the split and sense tables from ten reads, one of each polarity with SAE 0.08,
0.15, 0.3, 0.8 and 2.0 ns after the wordline's 50% rise, the wordline staying up through the sense
as in the macro, and the latch and output delays; it also measures the bitline capacitance and cell
current, which the bench prints but the model no longer uses. The cell benches give read SNM, write
margin and the critical pulse at the three widths. The offset is the sense amplifier bench's figure
on the drawn column at the corner (mean + 3 sigma over its 30 samples, from `signoff sim` of the sa
bench's bisection at commit 7bd042f), typed into the model bench, since the bench does not run
those samples again.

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

The table below gives the bench's figures from the CI run of commit b6572b2, blocks on the schematic
cells, the routed sequencer and the drawn column's extraction, in ns, mV, uA and percent.
split_1ph_itc_mv is the split that I x t / C from the measured current and capacitance would give
at the one-phase sense. The model bench's t_sae_ns (0.2432 ns at tt) is 8 ps longer than the access
bench's t_clk_sae_ns (0.2355 ns) for the same step, because its periphery block loads each line with
one column's leaves as schematics and that column's extracted line capacitance lumped to ground,
where the access bench simulates all 16 extracted columns.

<!-- figures of model: typed out by scripts/bench_figures.py -->
| figure | tt | ss_cold | ff_hot | sf_cold | fs_hot |
|---|---|---|---|---|---|
| model.t_read_ns | 3.22 | 3.664 | 3.011 | 3.39 | 3.452 |
| model.t_read_tran_ns | 3.232 | 3.683 | 3.015 | 3.408 | 3.469 |
| model.access_err_pct | 0.3605 | 0.5264 | 0.1492 | 0.5375 | 0.4987 |
| model.t_pw_q_ns | 0.72 | 1.164 | 0.511 | 0.89 | 0.952 |
| model.t_pw_q_tran_ns | 0.7316 | 1.184 | 0.5154 | 0.9083 | 0.9692 |
| model.pw_q_err_pct | 1.59 | 1.712 | 0.8614 | 2.016 | 1.775 |
| model.t_pw_q_1ph_ns | 0.72 | 1.164 | 0.511 | 0.89 | 0.951 |
| model.t_pw_q_1ph_tran_ns | 0.7298 | 1.187 | 0.5192 | 0.9116 | 0.9689 |
| model.pw_q_1ph_err_pct | 1.346 | 1.949 | 1.576 | 2.374 | 1.852 |
| model.split_1ph_mv | 1183 | 480.1 | 1306 | 952.2 | 965.7 |
| model.split_1ph_tran_mv | 1188 | 451.7 | 1305 | 940.5 | 975.1 |
| model.split_1ph_itc_mv | 1200 | 624.9 | 1320 | 1080 | 1080 |
| model.split_1ph_err_pct | 0.4352 | 6.268 | 0.08505 | 1.251 | 0.964 |
| model.t_wl_rise_ns | 0.8219 | 1.329 | 0.5743 | 1.036 | 1.076 |
| model.t_sae_ns | 0.2259 | 0.355 | 0.1599 | 0.2839 | 0.2938 |
| model.offset_mv | 45.73 | 42.86 | 57.06 | 39.51 | 47.59 |
| model.i_cell_ua | 71.08 | 41.48 | 98.8 | 46.78 | 52.61 |
| model.c_bl_ff | 18.2 | 18.31 | 18.08 | 18.27 | 18.26 |
| model.split0_mv | 199.4 | 63.3 | 378.3 | 94.16 | 117.9 |
| model.split1_mv | 477.8 | 217.2 | 742.1 | 271.7 | 331.1 |
| model.sa_delay0_ns | 0.2167 | 0.3535 | 0.1581 | 0.2709 | 0.2924 |
| model.t_q_rise_ns | 0.2834 | 0.4702 | 0.1946 | 0.3471 | 0.3722 |
| model.t_q_fall_ns | 0.1945 | 0.3204 | 0.1372 | 0.2537 | 0.2448 |
| model.crit0_ua | 40.23 | 28.52 | 55.27 | 35.55 | 25.98 |
| model.crit1_ua | 38.28 | 23.39 | 53.52 | 33.25 | 23.49 |
| model.crit2_ua | 38.09 | 23.05 | 53.32 | 33.01 | 23.24 |
<!-- end of figures -->

## Energy and standby

Energy per access at tt, reads and writes alternating with every Q turning over, two-phase
wordline, in pJ, on the routed sequencer. e_access_pj is the whole: the VDD charge, and the charge
the sequencer's CLK pins and the routed clock wiring draw from the clock driver. The split gives the
sequencer's cells, the clock tree's cells (none: the flow leaves CLK unbuffered, so the figure is
only the solver's residue), the CLK pins, the clock wiring, and the array with its periphery
(columns, decoder and line drivers). The specification's 3 pJ row holds; the project's 2.55 pJ
margin is **unmet** (doc/energy_attempts/ records its five attempts).

<!-- figures of energy: typed out by scripts/bench_figures.py -->
| figure | tt |
|---|---|
| energy.e_access_pj | 2.98 |
| energy.e_seq_pj | 1.375 |
| energy.e_clock_tree_pj | 1.44e-08 |
| energy.e_clock_pins_pj | 0.1661 |
| energy.e_clock_wire_pj | 0.05665 |
| energy.e_array_pj | 1.382 |
<!-- end of figures -->

Standby current at ff_hot (1.32 V, 85 C), clock stopped after an idle frame, every cell, latch and
bitline at a rail, in uA:

<!-- figures of standby: typed out by scripts/bench_figures.py -->
| figure | ff_hot |
|---|---|
| standby.i_standby_ua | 1.48 |
<!-- end of figures -->

With the clock running and no access, the sequencer's two free-running flip-flops and clock gate
draw current on every edge; that idle figure was not measured.

## Area

The drawn column is 3.60 um wide and 45.58 um tall from the output buffer's bottom edge to the tie
row over the cells, 164.1 um2 or 10.3 um2 a bit; signoff reports its bounding box, with the well
overhang shared with a neighbour, as 187.9 um2. The bitcell is 3.60 by 1.10 um (3.96 um2), drawn under
the kit's ordinary logic rules; an end row under row 0, its wordline and one node held at VSS, gives
BL and BLB the same end contacts.

The core (gombit_core: the 16 columns, the row decoder with its wordline drivers, and the five line
drivers) is drawn too and passes the kit's DRC and LVS (signoff/core.toml). Measured from its GDS
(scripts/area.py, `make area`, on the GDS of commit faccbe3):

<!-- area table: typed out by scripts/area.py from the drawn core's GDS -->
| block | um | um2 | um2 a bit |
|---|---|---|---|
| bit cell | 3.60 x 1.10 | 3.96 |  |
| column (16 cells and their periphery) | 3.60 x 46.06 | 165.8 |  |
| row periphery and line drivers |  | 536.4 |  |
| core | 73.23 x 52.61 | 3852.6 | 15.05 |
| kit's 64x64 SRAM macro (LEF size) |  |  | 12.33 |
| latch register file in kit cells (256 dlhq_1, 80 mux4_1, 70% utilization) |  |  | 61.07 |
<!-- end of area table -->

The sequencer's placed block comes with the whole macro, so the macro's area is not given here.

![The drawn column, cells at the top, then precharge, write driver, sense amplifier, latch and output buffer](col16_layout.png)

![The drawn core: the array of 16 columns, their periphery below, the row decoder and wordline drivers on the left and the line drivers under them, with a 10 um scale bar](core_layout.png)

## Cell sizing

The cell has a 0.5 um pull-down, a 0.3 um access device and a 0.15 um pull-up, all at the kit's
0.13 um length: a cell ratio (PD/AX) of 1.67 and a pull-up ratio (PU/AX) of 0.5. The cell sizing
sweep (`make sizing`, recorded in doc/sizing.md, run of 2026-12-26 on schematic cells with the
drawn column's bitline and wordline wires) measured read SNM and the critical pulse at fs_hot, and
the write margin and read current at sf_cold, for 45 cells: pull-down 0.4 to 0.6 um, access 0.2 to
0.4 um and pull-up 0.15 to 0.3 um. The snm bench holds the bitlines only through the precharge
devices, which the forced node pulls well below VDD, so the read SNM below lies above that with both
bitlines held at VDD, most at fs_hot.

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

The butterfly below is the nominal curve of the chosen cell, without mismatch, at fs_hot; the read
SNM in the table above and in the results is mean - 3 sigma over 30 fixed-seed mismatch samples, the
side the read_snm row judges, and so lies below the square the plot draws.

![Read SNM butterfly of the chosen cell at fs_hot, the nominal curve without mismatch](snm_butterfly.png)

## What was not measured

- The decoder, line drivers and the macro's floor plan are not drawn, so their wires are estimates
  and the macro's area is unknown.
- The clock's duty cycle was held at 50%; no bench varied it.
- The idle current with the clock running was not measured.
- The model's sense amplifier offset is typed in from development runs of the sa bench on the drawn
  column (commit 7bd042f), not measured in the model bench's own run.
- The timed model checks a write's D until the far wordline and WE are down, which at fast corners
  comes before the P(w+1) edge that the pins table names; it flags only what would corrupt the data.
- Noise: ngspice's devices are silent in transient, so no bench includes device noise.
- The 64-row bank with a column multiplexer and replica-bitline timing is later work.
