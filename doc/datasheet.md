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
The read's Q is compared with the stored word, and every cell node of all 16 rows must then be within
10% of its rail in P7 of the same frame (row droop_hold).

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
| access.t_clk_wlen_ns | 0.5033 | 0.7783 | 0.3562 | 0.598 | 0.6509 |
| access.t_clk_wl_ns | 0.8126 | 1.294 | 0.5597 | 1.007 | 1.054 |
| access.t_clk_sae_ns | 0.2355 | 0.3661 | 0.17 | 0.2955 | 0.3059 |
| access.t_clk_wl_fall_ns | 0.6724 | 1.086 | 0.4843 | 0.8567 | 0.8629 |
| access.split_wlw2_mv | 1185 | 1077 | 1292 | 1073 | 1065 |
| access.split_wlw1_mv | 1192 | 554.4 | 1309 | 1025 | 1025 |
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
mismatch samples. The logic, flow and rule rows run once, at the typical corner's place in the
table. Every row is met except the project's energy margin (2.980 against 2.55 pJ), which is out of
reach after the attempts recorded in doc/failures.md and stays on the pending list; the
specification's 3 pJ row holds.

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
(scripts/area.py, `make area`):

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
