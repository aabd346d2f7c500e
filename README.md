# Gombit

Gombit is a 16-word by 16-bit single-port 6T SRAM macro for the IHP SG13G2 process, built from
sg13_lv devices at 1.2 V (1.08 to 1.32 V, -40 to 85 C). It is the scratchpad that sits beside a
processor core's register file. A read or a write takes one 10 ns access of eight 1.25 ns phases of
an 800 MHz clock, and the target is a 4.0 ns read access at the worst corner after extraction. The
cell is sized against read static noise margin, against the critical amplitude of a 3 ns current
pulse that drains its high node (the dynamic noise margin of "Static and Dynamic Stability Criteria
of 6T SRAM Bit Cell", sections II and III), and against a supply droop.

Every block exists as transistors, and the bit column is drawn: a KLayout script draws its 16
cells, precharge, write driver, sense amplifier, latch and output buffer, the kit's DRC and LVS pass
on it, and its extraction takes the schematic's place in all 16 columns of every macro bench. A
real-number, timed SystemVerilog model of the macro takes its parameters from block runs at each
corner and is checked against a transistor read; the sequencer has its own Icarus bench around the
model and a reset test, and goes through the kit's stock OpenROAD flow. The user guide is
doc/datasheet.md.

## Block diagram

```
          A[3:0] --> rowdec: abuf > predecoders (A1A0 gated by WLEN: nand3+inv; A3A2: nand2+inv)
                         > 16 x (nand2 > wldrv) --> WL[15:0] across 16 columns (column 15 is farthest)
 CLK 800 MHz -+
 RST_N, CEN --+  gombit_ctrl (SystemVerilog, sg13g2_stdcell)      +-- col16 x 16, drawn -----------------+
 WEN, WLW[1:0]+  phase code on two flip-flops --> PCH_B, WLEN,   | pch: two precharge PMOS, equalizer   |
                 SAE (clock gate), WE; drv on each, two on SAE -->| 16 x bitcell on BL/BLB               |
 D[15:0] ---------------------------------------------------->    | wdrv: NMOS pull-downs, keepers       |
                                                                  | sa: StrongARM, buffered outputs      |
 Q[15:0] <------------------------------- dout <-- srl (NOR SR latch) <-- sa outputs                 |
                                                                  +---------------------------------------+
```

## Pins

| pin | direction | function |
|---|---|---|
| CLK | in | 800 MHz phase clock; each rising edge opens a phase. It may stop, for any time, only after a P7 edge that sampled CEN low, and start again with the edge that opens P0; a clock stopped anywhere else leaves the bitlines floating and can lose data |
| RST_N | in | asynchronous reset, active low; the first CLK edge after release opens P0 |
| CEN | in | access request, active high, sampled at the edge that opens P7 of the frame before the access |
| WEN | in | 1 for a write, 0 for a read, sampled with CEN |
| WLW[1:0] | in | wordline width in phases: 1, 2 or 3; 0 acts as 2 |
| A[3:0] | in | row address |
| D[15:0] | in | write data; held through the CLK-high half of P(w) in a read and through P(w) in a write |
| Q[15:0] | out | read data, held until the next read's sense |
| VDD, VSS | supply | one supply for array, periphery and sequencer |

A must be stable from before the P7 edge to the end of the wordline window, and may change in
phases P(w+1) to P6. In a read, D must be stable from before the P7 edge through the CLK-high half
of P(w), in which SAE senses, and may change from the falling CLK edge in P(w) to P6: an edge on D
reaches the floating bitlines of its column through the write driver's wiring. In a write, D is held
as A is, since the wordline and WE are still up after the falling edge in P(w). Back-to-back accesses
meet both at 100 MHz.

## Access timing

Times are counted from the CLK edge that opens P0 (wordline launch).

| WLW | WLEN high | SAE (reads) | WE (writes) | precharge off |
|---|---|---|---|---|
| 1 | P0 | CLK-high half of P1 | P0 | P7 to P1 |
| 2 | P0 to P1 | CLK-high half of P2 | P0 to P1 | P7 to P2 |
| 3 | P0 to P2 | CLK-high half of P3 | P0 to P2 | P7 to P3 |

SAE is the CLK-high half of its phase, so the clock's duty cycle sets the sense window. The benches
use a 50% clock. Precharge is released in P7 once the request registers have loaded, 0.5 to 1 ns
after the P7 edge, which is why the clock may stop only after an idle P7 edge.

## Layout

The column is 5.20 um wide and 40.53 um tall between its rail centres, 210.8 um2 or 13.2 um2 a bit;
signoff reports its bounding box, with the well and rail overhang shared with a neighbour, as
234.2 um2. The bitcell is 5.20 by 1.18 um (6.1 um2), drawn under the kit's ordinary logic rules,
mirrored in pairs of rows that share their contacts, with substrate and well ties on every row edge.
An end row under row 0, its wordline and one storage node held at VSS, shares row 0's BLB contact,
so that BL and BLB each have one unshared contact at an end of the array and 17 access devices.
BL and BLB run on Metal2 from the cells to the sense amplifier's input pair, which sits side by side
with dummies at both ends; wordlines and the control lines cross on Metal3. The sense amplifier and
the write driver's pull-down stacks are mirror images about the column's middle: the latch's two
cross-coupling lines change tracks in a crossover in the middle, where ln passes under lp on a short
poly line and lp carries as much poly over the field on its own gates; each write stack has its WE
device on the bitline side and its data gate inside the bitlines.

![The drawn column, cells at the top, then precharge, write driver, sense amplifier, latch and output buffer](doc/col16_layout.png)

## Results

All figures below come from one run of `.ci/run` on a clean clone of commit a04ec46 (the commit
after it types out these tables, the datasheet's tables and plots, and changes no design file):
`signoff run` on signoff/gombit.toml and signoff/col16.toml, which ran every bench at every corner
the specification names. The tables are typed out of signoff's spec/values.csv by scripts/results_table.py; "from"
says whether a row ran on the extracted column or only on schematics. read_access, read_access_1ph,
dnm_pulse and every macro bench run on the extracted column, with the decoder, line drivers and
sequencer as schematics; read_snm and write_margin run on the schematic cell, as the specification
asks. In that run sense_offset ran on the schematic sense amplifier; it now runs on the drawn column
(below the table). read_snm and sense_offset give the judged side of mean and 3 sigma over 30
fixed-seed mismatch samples.

The macro (signoff/gombit.toml):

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

The column (signoff/col16.toml):

<!-- results of signoff/col16.toml: typed out by scripts/results_table.py -->
| row | limit | tt | ss_cold | ff_hot | sf_cold | fs_hot | from |
|---|---|---|---|---|---|---|---|
| column_split | ≥ 150 mV | 1177 | 398.9 | 1287 | 954.9 | 978.8 | layout |
| column_read | ≤ 0 errors | 0 | 0 | 0 | 0 | 0 | layout |
<!-- end of results table -->

Energy per access at tt, in pJ (energy bench: a read to start, then eight accesses alternating read
and write with every Q turning over, gate-level sequencer, extracted column). e_access_pj counts VDD
and the charge the sequencer's CLK pins draw from the clock driver; e_seq_pj is the sequencer's own
supply, e_clock_pins_pj its CLK pins, e_array_pj the rest of VDD (columns, decoder, line drivers).
The table below comes from the CI run of a04ec46, when the gate-level benches took the synthesized
netlist. Since commit b4e68ba they take the flow's routed netlist, and the split adds
e_clock_tree_pj (the clock tree's cells, none today, since the flow leaves CLK unbuffered) and
e_clock_wire_pj (the routed clock wiring). `signoff sim signoff/gombit.toml energy --corner tt` at
b4e68ba printed 2.838 pJ: sequencer 1.382, clock tree 0, clock pins 0.166, clock wiring 0.057,
array 1.233 pJ (doc/failures.md, attempt 5):

<!-- figures of energy: typed out by scripts/bench_figures.py -->
| figure | tt |
|---|---|
| energy.e_access_pj | 2.68 |
| energy.e_seq_pj | 1.267 |
| energy.e_clock_pins_pj | 0.1804 |
| energy.e_array_pj | 1.233 |
<!-- end of figures -->

The 3 pJ row holds; the project's 2.55 pJ margin does not, after the attempts recorded in
doc/failures.md. Standby current at ff_hot, 1.32 V, 85 C, clock stopped after an idle frame, with
every cell, latch and bitline at a rail, in uA:

<!-- figures of standby: typed out by scripts/bench_figures.py -->
| figure | ff_hot |
|---|---|
| standby.i_standby_ua | 1.338 |
<!-- end of figures -->

The access bench's steps, in ns from the CLK edge (t_clk_wl_ns at the far column; t_clk_wl_fall_ns
from the P2 edge, SAE being the high half of that phase), and the smallest bitline split at SAE of
the two far columns, in mV, for the two-phase and the one-phase read:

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

The tables above ran on the synthesized sequencer. On the flow's routed one, the access bench ran
at each corner by `signoff sim signoff/gombit.toml access --corner CORNER`, one run beside one other,
at commits b4e68ba to 5a3ac3a, whose decks and netlists are the same (development runs, not CI); every
access row held. Read access and one-phase read in ns, wordline and WE excursions in mV, run time:

| figure | tt | ss_cold | ff_hot | sf_cold | fs_hot |
|---|---|---|---|---|---|
| access.t_read_ns | 3.221 | 3.662 | 3.016 | 3.402 | 3.451 |
| access.t_read_1ph_ns | 1.973 | 2.422 | 1.766 | 2.152 | 2.202 |
| access.wl_excursion_mv | 9.89 | 39.03 | 14.46 | 9.74 | 7.79 |
| access.we_excursion_mv | 21.02 | 17.46 | 27.11 | 21.45 | 20.09 |
| access.bit_errors | 0 | 0 | 0 | 0 | 0 |
| run time | 380 s | 290 s | 415 s | 359 s | 328 s |

The co-simulated sequencer of the function bench gives CLK to WLEN in ns (compare t_clk_wlen_ns
above):

<!-- figures of func: typed out by scripts/bench_figures.py -->
| figure | tt | ss_cold | ff_hot | sf_cold | fs_hot |
|---|---|---|---|---|---|
| func.t_clk_wlen_ns | 0.5222 | 0.7685 | 0.3771 | 0.6027 | 0.666 |
<!-- end of figures -->

### Sense path on the drawn column

The sa bench drives the drawn column's own BL and BLB ports, each through 1 kohm from a source whose
split steps up by 6 mV a sense cycle from -138 to +138 mV around VDD - 150 mV and back down, with
the wordlines low, precharge off, WE low and D held; SAE comes from the macro's two line drivers into
the column and 15 other columns' load, and Q drives 10 fF and a kit inverter. signoff simulates the
column's extraction, with the line drivers and the load inverter as schematics. sense_systematic
is the trip point without mismatch, the middle of the two thresholds (within 3 mV of it); this deck
on the column before this redraw (commit d709065's layout and schematics) gives the first line. Development
runs, `signoff sim signoff/gombit.toml sa --corner X --samples 0` at commit 10f8cf4, in mV:

| layout | tt | ss_cold | ff_hot | sf_cold | fs_hot |
|---|---|---|---|---|---|
| commit d709065 | -15.0 | -3.0 | -23.9 | -9.0 | -12.0 |
| this column | 0.0 | 3.0 | 3.0 | 0.0 | 0.0 |

With the row's 30 fixed-seed samples (`signoff sim signoff/gombit.toml sa --corner X`, same
commit) sense_offset, mean + 3 sigma of the worse threshold, against the 100 mV row, with the
trip point's sigma beside it, in mV:

| | tt | ss_cold | ff_hot | sf_cold | fs_hot |
|---|---|---|---|---|---|
| sense_offset, drawn column | 65.2 | 62.4 | 79.1 | 55.3 | 67.5 |
| sigma of the trip point | 22.8 | 17.7 | 29.0 | 18.6 | 23.5 |
| sense_offset, schematic (table above) | 51.1 | 38.4 | 65.3 | 38.4 | 51.6 |

The same deck with the column's schematic (`--schematic`, tt) gives 47.2 mV and a trip-point sigma
of 16.4 mV, so the drawn column's parasitics, not the new bench, widen the spread by about 40%; the
cause was not looked into further. One sample takes 23 to 27 s on one core, so the row's 150 runs
take about 3,700 CPU-seconds in CI, where the schematic bench took about 7 s a run.

The extracted couplings of the sense path, in fF, before and after (commit d709065's column and
this one, `signoff extract signoff/col16.toml col16`):

| coupling | before | after |
|---|---|---|
| ln to x1 and x2, lp to x1 and x2 | 0.138, 0.077 | 0.149, 0.159 |
| ln to VDD, lp to VDD | 0.330, 0.494 | 0.413, 0.404 |
| ln to VSS, lp to VSS | 0.313, 0.252 | 0.434, 0.398 |
| ln to SAE, lp to SAE | 0.145, 0.134 | 0.117, 0.125 |
| BL, BLB wiring in all | 8.87, 8.98 | 9.16, 9.13 |
| BL to D, BLB to D | 0.027, 0.220 | 0.027, 0.121 |
| BL to D's complement, BLB to it | 0.106, 0.074 | 0.014, 0.054 |
| BL to WE's complement, BLB to it | 0.187, 0.090 | 0.171, 0.090 |

A D edge onto the precharged, floating bitlines of the column alone (a development deck at tt: precharge
released through a line driver, D through a kit buffer, no wordline) moved them 44 and 55 mV apart
before and 5.3 and 5.7 mV apart after. The access bench moves D at the falling CLK edge
in P1 of its one-phase read, while SAE is still high; at tt (`signoff sim signoff/gombit.toml access
--corner tt`, same commit, 311 s) access_data is 0 bits, read_access 3.244 ns, read_access_1ph
1.987 ns, access_wl_glitch 9.7 mV and access_we_glitch 16.4 mV, against 3.223 and 1.968 ns in the
table above: the column grew by 1.53 um (the end row and 0.35 um in the sense amplifier) and SAE
takes 6.75 fF a column instead of about 5.8 (clock to SAE 0.230 against 0.222 ns). At ss_cold (same
command, 274 s) access_data is 0 bits, read_access 3.713 ns, read_access_1ph 2.446 ns (2.424 ns in
the table, against the 2.5 ns stretch row), access_wl_glitch 17.5 mV and access_we_glitch 16.5 mV.
The other three corners of the access bench were not run here.

### Model, logic and flow

The model bench (gombit/model.py) measures the timed model's parameters at each corner from three
block runs on the netlists signoff simulates: the sequencer, line drivers and decoder into 16
columns' loads (the clock-to-line steps), the drawn column alone (the bitline split and sense delay
against the time since the wordline's rise, latch and output buffer), and the cell benches (read
SNM, write margin and the critical pulse at 0.5, 3 and 20 ns). Every parameter is required by the
model and printed back, and the bench fails if a printed value differs from the one it passed; it
also writes them to model.params in its run folder. It then runs the model's read bench in Icarus
and a three-frame transistor read on the whole macro (the far row with the two-phase wordline, row
14 with the one-phase wordline), and prints the model's errors on the whole read, on the time from
the edge that ends the wordline window to Q for both reads, and on the one-phase split at SAE. The
figures below come from `signoff sim signoff/gombit.toml model --corner CORNER` at tt, ss_cold and
ff_hot (commit d928ce3; doc/datasheet.md lists the parameters), in ns, mV, uA
and percent:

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

The logic bench (model/gombit_logic_tb.sv) runs the sequencer's RTL around the model through every
address, six data patterns and every wordline width, back to back at 100 MHz, with a broken input
window that must show X and a reset in mid-frame; the reset test starts from an all-X state. The
flow (flow/run.sh) synthesizes the RTL and places and routes that netlist in the kit's stock OpenROAD
flow at 800 MHz with slow and fast Liberty and a 5% derate; its rows are in the table above. The
sequencer's outputs are budgeted from the line drivers they feed, and the sense clock gate, a cell the
kit marks dont_use, is compared with its Liberty on transistors by `make cell-timing`
(doc/cell_timing.md). The gate-level benches (access, energy, standby and the model's transistor
read) include the routed netlist, typed out as kit-cell SPICE with its wire capacitance, and reach
their operating point by a 10 ns transient from the reset state, which converged for every order
of the netlist's lines tried (doc/failures.md). The long model
record (doc/model_record.md) and the cell sizing sweep (doc/sizing.md) ran outside CI.

### Bench run times

Wall time of each run in the same CI run, up to eight ngspice runs at a time on eight cores,
from its deck's writing to its log's last line (`make readme` types this out). Each bench's time-out
(`minutes` in signoff/gombit.toml) is at least three times its run alone: func, the longest, comes
to about 1,270 s alone at tt (the frame cost below times its 65 frames, with its set-up) against
75 minutes, and its CI runs took 1.1 to 1.2 times that.

<!-- figures of times: typed out by scripts/bench_figures.py -->
| bench | tt | ss_cold | ff_hot | sf_cold | fs_hot |
|---|---|---|---|---|---|
| func | 1379 s | 1395 s | 1443 s | 1395 s | 1285 s |
| access | 347 s | 299 s | 371 s | 448 s | 303 s |
| droop | 427 s | 422 s | 423 s | 412 s | 383 s |
| energy | 311 s |  |  |  |  |
| standby |  |  | 128 s |  |  |
| clockstop |  |  | 473 s |  |  |
| model | 154 s | 158 s | 185 s | 296 s | 157 s |
<!-- end of figures -->

That CI run took 42 min 20 s of wall time on eight cores (2,540 s by `.ci/run`'s own count) and
14,712 s of CPU time in all (14,634 s user and 78 s system, from `/usr/bin/time -v`), or 4.1
CPU-hours. It misses both aims, 30 minutes and 3 CPU-hours, and on two cores the same work would
need at least 7,356 s, 123 minutes, more than the 120 that CI is given. The function bench took
6,897 s over five corners, the droop bench 2,067 s, the access bench 1,768 s and the model bench
950 s; the planted faults took 286 s of wall time after the rows.

Where a macro frame's time goes, from ngspice's `rusage all` on the function bench's deck at tt
(CI run of commit 7aa579d) cut to two and to three frames and run alone: one 10 ns frame takes 19.0 s,
in 292 accepted and 26 rejected time points and 1,334 Newton iterations; 17.3 s of it (91%) is
loading the PSP devices, 0.84 s factoring, 0.20 s solving and 0.34 s truncation error. Each run
also spends 7.6 s reading and expanding its netlist and 30 s in its operating point. The time is
the device count (9,203 equations) times the time points that the clock and data edges need;
factoring and solving are 5% of it, and looser tolerances are not taken. The frames are those
the figures need: 64 accesses for the checkerboard and its inverse in every row (func), a read
during the droop and one of each of 16 rows (droop), 11 access sequences (access).

## Tools

| tool | use |
|---|---|
| `signoff` | the sign-off command: `signoff run signoff/gombit.toml` and `signoff run signoff/col16.toml` run every bench at every corner, the column's DRC, LVS and extraction and the planted faults, and judge each row. Its last line is the verdict, and only SIGNOFF PASS is signed off; SIGNOFF OPEN means that every miss is listed in signoff/pending |
| ngspice 45 with d_cosim and Icarus (ivlng) | every transistor run, with the sequencer co-simulated in the function, droop and clock-stop benches |
| xschem | netlists the leaf cells in cells/ with the kit's xschemrc |
| Yosys, Icarus Verilog | synthesize the sequencer into sg13g2_stdcell, compile it for d_cosim, and run the timed model, its logic bench and the reset test |
| OpenROAD with the flow scripts in $FLOW_HOME (default /opt/orfs/flow) | the kit's stock flow for the sequencer: placement, clock tree, routing, antenna check and timing at the slow and fast Liberty corners |
| KLayout (Python module), Magic, Netgen | draw the column; signoff runs the kit's DRC, Magic's extraction and Netgen's LVS on it |
| Python 3 with numpy, pytest, klayout and matplotlib | measurement code in gombit/, the rule script in layout/, the plot and sweep scripts, and their tests, in build/venv |
| IHP SG13G2 PDK under $PDK_ROOT (default /opt/pdk) | device models, standard cells, rule deck, layer map |

## Commands

On a fresh machine these two commands do all the set-up, each installing what it needs (the Python
environment in build/venv, and python3-venv if the machine lacks it):

```
make sim            # one bench at the typical corner: BENCH=access CORNER=tt by default
make test           # unit tests of the measurement code, the rule script and the results table
```

`make sim BENCH=energy CORNER=ss_cold` runs another bench or corner while designing. The other
targets:

| target | what it does |
|---|---|
| `make all` | netlists, sequencer views, the column's GDS, and a check that the committed decks match benches/make_decks.py |
| `make decks` | types out the macro decks into benches/ again after a change to the generator |
| `make rules` | the project's own LU.b and wide-metal measurement on the drawn column |
| `make signoff` | `signoff run` on every configuration, as CI does |
| `make crossings` | each block's shortest bench at the crossings outside the five corners (outside CI); see doc/crossings.md |
| `make flow` | the sequencer through the stock OpenROAD flow into build/flow, and its routed netlist as kit-cell SPICE |
| `make cell-timing` | the sense clock gate against the kit's Liberty at the slow and fast corners, and the line drivers' input capacitance and delay that the sequencer's SDC takes (outside CI); see doc/cell_timing.md |
| `make logic`, `make reset` | the sequencer's Icarus bench around the timed model, and its reset test |
| `make model-record MODEL_RUNS="..."` | every address, data patterns and every wordline width through the timed model at the parameters of the model bench runs named (their run folders, each with its model.params), 8192 steps a width by default (MODEL_RECORD_STEPS; outside CI). The committed record ran 65,536 steps at tt, ss_cold and ff_hot in 21.5 minutes on two cores; see doc/model_record.md |
| `make sizing` | the cell sizing sweep of read SNM, critical pulse, write margin and read current (outside CI, about 11 minutes on two cores); see doc/sizing.md |
| `make plots SIGNOFF_RUNS=...` | the datasheet's plots, from their own runs and from a signoff run's output (outside CI) |
| `make readme SIGNOFF_RUNS=...` | the README's and the datasheet's tables, from a signoff run's output |
| `make doc/col16_layout.png` | the layout plot above |

`.ci/run` does all of this on a fresh clone: it builds, runs `make test`, runs
`signoff run` on each configuration in signoff/, types out each results table and prints
signoff/pending.

## Files

| folder | contents |
|---|---|
| cells/ | leaf cells as xschem schematics, and the two device symbols that carry junction areas |
| netlist/ | SPICE above the leaves: col16, rowdec, gombit_core and the sequencer's co-simulation view |
| rtl/ | the sequencer gombit_ctrl |
| model/ | the timed model gombit_model, its read bench, logic bench, reset test, record bench, the record's runner and the logic bench's parameters (typical.params, from a model bench run at tt) |
| flow/ | the OpenROAD flow's configuration, SDC and scripts, and flow/run.sh that runs it and prints its figures |
| layout/ | the column's KLayout script (col16.py with its block modules) and the rule script (rules.py) |
| scripts/ | sequencer synthesis and its SPICE writer, the flow's figures, the results and figure tables, the crossings, the sizing sweep and the datasheet plots |
| benches/ | the decks; make_decks.py types out the macro decks beside it (func, access, droop, energy, standby, clockstop) |
| gombit/ | SNM extraction, critical-pulse bisection, and the model bench that measures the model's parameters and checks it against a transistor read |
| tests/ | pytest tests; tests/cases holds the project's own inputs, tests/faults the planted faults |
| signoff/ | the two configurations, the locked limits copy and the pending list |
| doc/ | the datasheet and its plots, design review table, design failures, crossings record, sizing sweep and model record |
