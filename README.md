# Gombit

Gombit is a 16-word by 16-bit single-port 6T SRAM macro for the IHP SG13G2 process, built from
sg13_lv devices at 1.2 V (1.08 to 1.32 V, -40 to 85 C). It is the scratchpad that sits beside a
processor core's register file. A read or a write takes one 10 ns access of eight 1.25 ns phases of
an 800 MHz clock, and the target is a 4.0 ns read access at the worst corner after extraction. The
cell is sized against read static noise margin, against the critical amplitude of a 3 ns current
pulse that drains its high node (the dynamic noise margin of "Static and Dynamic Stability Criteria
of 6T SRAM Bit Cell", sections II and III), and against a supply droop.

Every block exists as transistors, and the core is drawn: KLayout scripts draw a 3.96 um2 bitcell,
the bit column at its pitch (16 cells, precharge, write driver, sense amplifier, latch and output
buffer), the row decoder with its wordline drivers and the line drivers, and place them as
gombit_core; the kit's DRC and LVS pass on the column and on the core, and the core's extraction
takes the schematic's place in every macro bench. A
real-number, timed SystemVerilog model of the macro takes its parameters from block runs at each
corner and is checked against a transistor read; the sequencer has its own Icarus bench around the
model and a reset test, and goes through the kit's stock OpenROAD flow, whose routed netlist the
gate-level benches simulate. The user guide is doc/datasheet.md.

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
| CEN | in | access request, active high; stable from before the edge that opens P7 of the frame before the access until the falling CLK edge in P7 (below) |
| WEN | in | 1 for a write, 0 for a read; loaded with CEN and held as CEN is |
| WLW[1:0] | in | wordline width in phases: 1, 2 or 3; 0 acts as 2; loaded with CEN and held as CEN is |
| A[3:0] | in | row address |
| D[15:0] | in | write data; held through the CLK-high half of P(w) in a read and through P(w) in a write |
| Q[15:0] | out | read data, held until the next read's sense |
| VDD, VSS | supply | one supply for array, periphery and sequencer |

CEN, WEN and WLW must be stable from before the P7 edge until the falling CLK edge in P7, since the
request registers load them about two flip-flop delays after that edge; logic that changes CEN on
that same edge through an ordinary flip-flop loses an access or adds one. A must be stable from
before the P7 edge to the end of the wordline window, and may change in phases P(w+1) to P6. In a
read, D must be stable from before the P7 edge through the CLK-high half of P(w), in which SAE
senses, and may change from the falling CLK edge in P(w) to P6: an edge on D reaches the floating
bitlines of its column through the write driver's wiring. In a write, D is held as A is, since the
far wordline and WE can still be up after the falling edge in P(w). Back-to-back accesses meet both
at 100 MHz.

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

The column is drawn at the thin pitch of the whole macro: 3.60 um wide and 45.58 um tall from the
output buffer's bottom edge to the tie row over the cells, 164.1 um2 or 10.3 um2 a bit; signoff
reports its bounding box, with the well overhang shared with a neighbour, as 187.9 um2. The bitcell is
3.60 by 1.10 um (3.96 um2), drawn under the kit's ordinary logic rules with no SRAM marker: its poly
runs across the cell on two tracks, the access gate on one and the other inverter's gate on the
other in each half, the right half the left's image through the cell's centre; BL, BLB, VDD and the
cells' VSS run down on Metal2 and the wordline across on Metal3. Each access gate reaches its
wordline through a stack on the column's edge, which is why the array's VSS lines run over its NMOS
columns, 0.625 um in from the edges, and join the periphery's edge VSS lines at the VSS rail under
the array (Design failures). Columns abut side by side at the pitch, unmirrored. Rows are mirrored
in pairs that share their contacts, and an end row under row 0, its wordline and one storage node
held at VSS, shares row 0's BL contact, so that BL and BLB each have one unshared contact at an end
of the array and 17 access devices. Ties sit in a tie row over the array and under the VSS rail
below the end row: `make rules` puts every N+ area within 9.96 um of a substrate tie (LU.b, 20 um).
The periphery, precharge to output buffer, is 27.17 um under row 0, 25.07 um of it under the array's
VSS rail. BL and BLB run on Metal2 from the cells to the sense amplifier's input pair, which sits side
by side with dummies at both ends; wordlines and the control lines cross on Metal3. The sense
amplifier and the write driver's pull-down stacks are mirror images about the column's middle, with
the latch's cross-coupling lines in a crossover in the middle and each write stack's WE device on
the bitline side ("Column periphery at the thin pitch" has it row by row).

On the thin column (commit 744f481) the kit's DRC and LVS pass (`signoff run signoff/col16.toml
--only drc,lvs`), and the column bench at tt splits the bitlines by 1183.6 mV with 0 read errors
(`signoff sim signoff/col16.toml column --corner tt`). BL and BLB carry 12.40 and 12.33 fF of
extracted wiring to all nets, against 9.16 and 9.13 fF on the 5.20 um column (commit 5d4b51e, the same
sum over its extraction): the thin pitch puts the VSS and VDD lines 0.38 and 0.40 um from each
bitline. With their junctions and the gates on them, the bitlines measure 18.2 and 18.1 fF against
14.9 and 14.9 fF (a development AC deck at tt, 1.2 V, on both extractions). The Results below come
from the drawn core, whose 16 columns are this thin column.

![The drawn column, cells at the top, then precharge, write driver, sense amplifier, latch and output buffer](doc/col16_layout.png)

### The drawn core

gombit_core is drawn by one script, layout/core.py, from its blocks' GDS: 16 thin columns side by
side at 3.60 um (column 15 farthest from the decoder), the row periphery on the near side of column
0 (layout/rowdec.py: address buffers, predecoders and 16 row gates and wordline drivers, each row's
gate and driver turned to fit the 1.10 um row pitch), and the five line drivers under it
(layout/drivers.py: PCH_B, WLEN, WE and two on SAE). The script draws the few straight wires
between them: each wordline across a 3.35 um channel on Metal3, the PCH_B, WE and SAE lines from
their drivers up Metal2 jogs in that channel to where they enter column 0, the WLEN line up the
channel and over the top on Metal4 to the decoder's input, the address inputs down to the bottom
edge, and VSS and VDD straps on Metal3 over the blocks, fed by every column's and the decoder's
supply lines. It takes the blocks' labels off and puts them back in the top cell under the core's
net names (a column's inner net n becomes xcolN_n, as the extraction names the schematic's xcolN/n),
each shared net once. The core passes the kit's DRC and LVS against netlist/gombit_core.spice
(signoff/core.toml), and signoff/gombit.toml lists it as a drawn cell, so that every macro bench
(func, func_inverse, access, droop, clockstop, energy, standby and the model's whole read)
simulates its extraction; col16 stays a drawn cell there for the benches that place one column
(dnm, sa and the model's blocks). Drawing it found a case slip in the core's schematic, whose
decoder took the WLEN pin instead of the WLEN driver's output, and a wordline fall that then missed
its window at ss_cold, mended by wider decoder gates (Design failures).

Area, measured from the GDS of commit faccbe3 by scripts/area.py (`make area`; the cell is the column pitch by the
row pitch of the wordline labels, the blocks their bounding boxes):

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

The plan allows the whole macro 5,000 um2, of which the sequencer's placed block is to take under
900 um2; the core leaves about 1,150 um2 for it. Beside the cells, the thin columns' periphery
(27.2 um under the array) and the decoder strip (11.75 um wide, 40.9 um tall) take most of the
core. The kit's macro spreads its periphery over 4,096 bits; a register file of kit latches for 256
bits would be four times the core.

![The drawn core: the array of 16 columns, their periphery below, the row decoder and wordline drivers on the left and the line drivers under them, with a 10 um scale bar](doc/core_layout.png)

## Results

All figures below come from one run of `.ci/run` on a clean clone of commit faccbe3 (the commits
after it change only documents and their tables): `signoff run` on
signoff/gombit.toml, signoff/core.toml and signoff/col16.toml, which ran every bench at every corner
the specification names. The tables are typed out of signoff's spec/values.csv by
scripts/results_table.py. "verdict" is met or unmet over every corner that ran, and "from" says what
the row ran on: "extracted gombit_core, rest schematic" is the drawn core's extraction (its 16
columns, row decoder, line drivers and the wires between them) with the sequencer as the flow's
routed netlist in kit cells (access, energy, standby, the model's whole read) or co-simulated RTL
(function, droop, clock stop), and the kit's buffers on the pins; "extracted col16, rest schematic"
is the drawn column's extraction in the benches that place one column (sa, dnm, the model's blocks),
with their leaves as schematics. read_snm and write_margin run on the schematic cell, as the
specification asks. read_snm and sense_offset give the judged side of mean and 3 sigma over 30
fixed-seed mismatch samples. The snm bench holds the bitlines only through the on precharge devices,
and the forced low node pulls its bitline well below VDD, so its read SNM lies above that of the
usual condition with both bitlines held at VDD, most at fs_hot. Rows that moved by more than 5%
from the CI run of commit b6572b2, on the 5.20 um column with a schematic decoder, are explained in
doc/failures.md.

In that run signoff/col16.toml and signoff/core.toml ended SIGNOFF PASS and signoff/gombit.toml
SIGNOFF OPEN: every row was met but the project's energy margin (energy_margin, 2.980 against
2.55 pJ), which is out of reach after its recorded attempts and listed in signoff/pending; the
specification's 3 pJ row holds at 2.980 pJ.

The macro (signoff/gombit.toml):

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

The core (signoff/core.toml):

<!-- results of signoff/core.toml: typed out by scripts/results_table.py -->
| row | limit | tt | ss_cold | ff_hot | sf_cold | fs_hot | verdict | from |
|---|---|---|---|---|---|---|---|---|
| core_split | ≥ 150 mV | 1192 | 684.6 | 1307 | 985.1 | 1029 | met | layout |
| core_read | ≤ 0 bits | 0 | 0 | 0 | 0 | 0 | met | layout |
<!-- end of results table -->

The column (signoff/col16.toml):

<!-- results of signoff/col16.toml: typed out by scripts/results_table.py -->
| row | limit | tt | ss_cold | ff_hot | sf_cold | fs_hot | verdict | from |
|---|---|---|---|---|---|---|---|---|
| column_split | ≥ 150 mV | 1184 | 460.4 | 1293 | 918.7 | 968.7 | met | layout |
| column_read | ≤ 0 errors | 0 | 0 | 0 | 0 | 0 | met | layout |
<!-- end of results table -->

Energy per access at tt, in pJ (energy bench: a read to start, then eight accesses alternating read
and write with every Q turning over, the flow's routed sequencer, extracted core). e_access_pj is
the whole: VDD, and the charge the sequencer's CLK pins and the routed clock wiring draw from the
clock driver. e_seq_pj is the sequencer's cells, e_clock_tree_pj the clock tree's cells (none: the
flow leaves CLK unbuffered, so the figure is only the solver's residue), e_clock_pins_pj the CLK
pins, e_clock_wire_pj the routed clock wiring, and e_array_pj the rest of VDD (columns, decoder, line
drivers):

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

The 3 pJ row holds, at 2.980 pJ against 2.851 pJ on the 5.20 um column: the thin column's bitlines
carry about 20% more capacitance (18.2 against 14.9 fF with their junctions), and the decoder's
wider gates and the WLEN driver, now in the decoder's path, add about 14 fJ (Design failures). The
project's 2.55 pJ margin is unmet after the five attempts recorded in doc/failures.md and
doc/energy_attempts/; the row carries them as out of reach and stays on signoff/pending. Standby current at ff_hot, 1.32 V, 85 C, clock stopped after an idle frame, with
every cell, latch and bitline at a rail, in uA:

<!-- figures of standby: typed out by scripts/bench_figures.py -->
| figure | ff_hot |
|---|---|
| standby.i_standby_ua | 1.48 |
<!-- end of figures -->

The access bench's steps, in ns from the CLK edge (t_clk_wl_ns at the far column; t_clk_wl_fall_ns
from the P2 edge, SAE being the high half of that phase), and the smallest bitline split at SAE of
the two far columns, in mV, for the two-phase and the one-phase read:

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

The co-simulated sequencer of the function bench gives CLK to WLEN in ns (compare t_clk_wlen_ns
above):

<!-- figures of func: typed out by scripts/bench_figures.py -->
| figure | tt | ss_cold | ff_hot | sf_cold | fs_hot |
|---|---|---|---|---|---|
| func.t_clk_wlen_ns | 0.4648 | 0.6796 | 0.3333 | 0.5399 | 0.5803 |
<!-- end of figures -->

### Sense path on the drawn column

The sa bench drives the drawn column's own BL and BLB ports, each through 1 kohm around VDD - 150 mV,
with the wordlines low, precharge off, WE low and D held; SAE comes from the macro's two line drivers
into the column and 15 other columns' load, and Q drives 10 fF and a kit inverter. signoff simulates
the column's extraction, with the line drivers and the load inverter as schematics. Each threshold
is found by a bisection on the split in one transient: 11 trials each way, the two ends of a
-138 to +138 mV bracket and then nine halvings (0.54 mV), each trial a decisive sense that leaves
the latch in the state a rising (Q = 0) or falling (Q = 1) split meets, then the trial sense
1.75 ns later. A run whose bracket does not hold, or whose bitlines or Q do not settle, prints no
figure. sense_offset is the worse threshold, mean + 3 sigma over 30 fixed-seed samples;
sense_systematic is the middle of the two thresholds without mismatch. gombit/sa.py types out the
deck, and tests/test_sa.py runs its bisection on a behavioural comparator of known thresholds.

The same bench with the earlier 6 mV ramp in place of the bisection, on the column before its
redraw (commit d709065's layout) and after it, gave these trip points without mismatch
(`signoff sim signoff/gombit.toml sa --corner X --samples 0` at commit 10f8cf4, in mV; the ramp's
figures are good to about 3 mV):

| layout | tt | ss_cold | ff_hot | sf_cold | fs_hot |
|---|---|---|---|---|---|
| commit d709065 | -15.0 | -3.0 | -23.9 | -9.0 | -12.0 |
| this column | 0.0 | 3.0 | 3.0 | 0.0 | 0.0 |

The spread under mismatch is wider on the drawn column than on its schematic: the ramp deck with the
column's schematic (`--schematic`, tt) gave 47.2 mV against 65.2 mV on the extraction; the cause
was not looked into further.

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
before and 5.3 and 5.7 mV apart after. The access bench moves D at the falling CLK edge in P1 of its
one-phase read, while SAE is still high, and access_data is 0 at every corner in the results table.
Against the CI run of commit a04ec46, before the redraw and on the synthesized sequencer, the read
access rose by 0.012 to 0.031 ns (3.692 against 3.680 ns at ss_cold) and the one-phase read by up
to 0.033 ns (2.453 against 2.424 ns at ss_cold, under the 2.5 ns stretch row): the column grew by
1.53 um (the end row, and 0.35 um in the sense amplifier) and SAE takes about 1 fF more a column
(clock to SAE 0.2355 against 0.2224 ns at tt).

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
figures below come from the same CI run (doc/datasheet.md lists the parameters), in ns, mV, uA and
percent. model_split_1ph comes closest to its 15% bound at sf_cold (13.5%), where the model's split
at the one-phase sense (888 mV) lies below the transistor read's (1,026 mV); the cause was not
looked into:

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
(`minutes` in signoff/gombit.toml) is at least twice its longest CI run: the function bench's half
on the drawn core took 13 min 41 s alone at tt with the extraction (`signoff sim` at commit cc7937c)
against 45 minutes, the access bench 546 s at tt and the energy bench 486 s against 30 minutes.

<!-- figures of times: typed out by scripts/bench_figures.py -->
| bench | tt | ss_cold | ff_hot | sf_cold | fs_hot |
|---|---|---|---|---|---|
| func | 1029 s | 1001 s | 1043 s | 1025 s | 962 s |
| func_inverse | 846 s | 829 s | 828 s | 796 s | 727 s |
| access | 662 s | 597 s | 693 s | 493 s | 469 s |
| droop | 101 s | 105 s | 83 s | 84 s | 103 s |
| energy | 435 s |  |  |  |  |
| standby |  |  | 150 s |  |  |
| clockstop |  |  | 163 s |  |  |
| model | 384 s | 354 s | 400 s | 380 s | 357 s |
<!-- end of figures -->

The configurations ran side by side: signoff/col16.toml and signoff/core.toml ended within a few
minutes (the core's rows, five two-frame reads, took 258 s), and signoff/gombit.toml spent the rest on its rows and then on its two planted faults, the
model bench's fault rerunning the model bench at all five corners.

That CI run took 50 min 18 s of wall time on eight cores (3,018 s by `.ci/run`'s own count) and
19,363 s of CPU time (19,246 s user and 117 s system, from `.ci/run`'s `times`), or 5.4 CPU-hours.
It misses the plan's budget for the drawn macro, about 35 minutes and 14,900 CPU-seconds, and the
30-minute and 3-CPU-hour aims, and uses more than the CI run of commit b6572b2 (42 min, 16,306 s):
the function bench's runs on the core's extraction take 1,000 s at each corner against 825 s, the
routed sequencer's decks run under Sparse on the flat extraction (access 469 to 693 s against 353
to 442 s), the model bench simulates the drawn core in its periphery run, and the offset bench's
trials are 6% longer with half the largest step. On two cores the same work would need at least
9,682 s, 161 minutes, more than the 120 that CI is given. The first CI run of the drawn core
(commit 4fbfcf9) took 3,223 s and 20,641 s of CPU time and missed model_split_1ph, as doc/failures.md
says.

Where a macro frame's time goes, from ngspice's `rusage all` on the function bench's deck at tt
(CI run of commit 7aa579d) cut to two and to three frames and run alone: one 10 ns frame takes 19.0 s,
in 292 accepted and 26 rejected time points and 1,334 Newton iterations; 17.3 s of it (91%) is
loading the PSP devices, 0.84 s factoring, 0.20 s solving and 0.34 s truncation error. Each run
also spends 7.6 s reading and expanding its netlist and 30 s in its operating point. The time is
the device count (9,203 equations) times the time points that the clock and data edges need;
factoring and solving are 5% of it, and looser tolerances are not taken. The frames are those
the figures need: 32 accesses for the checkerboard in every row (func) and 32 for its inverse
(func_inverse), the read during the droop (droop), a read, an idle frame and the first read after
the stop (clockstop), and 11 access sequences (access).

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

`make sim BENCH=energy CORNER=ss_cold` runs another bench or corner while designing; it builds only
what that bench reads (the OpenROAD flow only for the benches that take the routed sequencer). The
other targets:

| target | what it does |
|---|---|
| `make all` | netlists, sequencer views, the routed sequencer, the GDS of the column, the row periphery, the line drivers and the core, the core's LVS schematic, and a check that the committed decks match their writers (benches/make_decks.py, gombit/sa.py) |
| `make decks` | types out the macro decks and the sense threshold deck into benches/ again after a change to a writer |
| `make rules` | the project's own LU.b and wide-metal measurement on the drawn core (the rules bench of signoff/gombit.toml runs it) |
| `make signoff` | `signoff run` on every configuration, as CI does |
| `make crossings` | each block's shortest bench at the crossings outside the five corners (outside CI); see doc/crossings.md |
| `make flow` | the sequencer through the stock OpenROAD flow into build/flow, and its routed netlist as kit-cell SPICE |
| `make cell-timing` | the sense clock gate against the kit's Liberty at the slow and fast corners, and the line drivers' input capacitance and delay that the sequencer's SDC takes (outside CI); see doc/cell_timing.md |
| `make logic`, `make reset` | the sequencer's Icarus bench around the timed model, and its reset test |
| `make model-record MODEL_RUNS="..."` | every address, data patterns and every wordline width through the timed model at the parameters of the model bench runs named (their run folders, each with its model.params), 8192 steps a width by default (MODEL_RECORD_STEPS; outside CI). The committed record ran 65,536 steps at tt, ss_cold and ff_hot in 21.5 minutes on two cores; see doc/model_record.md |
| `make sizing` | the cell sizing sweep of read SNM, critical pulse, write margin and read current (outside CI, about 11 minutes on two cores); see doc/sizing.md |
| `make plots SIGNOFF_RUNS=...` | the datasheet's plots, from their own runs and from a signoff run's output (outside CI) |
| `make readme SIGNOFF_RUNS=...` | the README's and the datasheet's tables, from a signoff run's output |
| `make doc/col16_layout.png`, `make doc/core_layout.png` | the layout plots above |
| `make area` | the area table of the README and the datasheet, measured from the core's GDS by scripts/area.py |

`.ci/run` does all of this on a fresh clone: it builds, runs `make test`, runs `signoff run` on the
configurations in signoff/ side by side, types out each results table, and prints signoff/pending,
its wall time and its CPU time.

## Files

| folder | contents |
|---|---|
| cells/ | leaf cells as xschem schematics, and the two device symbols that carry junction areas |
| netlist/ | SPICE above the leaves: col16, rowdec, gombit_core and the sequencer's co-simulation view |
| rtl/ | the sequencer gombit_ctrl |
| model/ | the timed model gombit_model, its read bench, logic bench, reset test, record bench, the record's runner and the logic bench's parameters (typical.params, from a model bench run at tt) |
| flow/ | the OpenROAD flow's configuration, SDC and scripts, and flow/run.sh that runs it and prints its figures |
| layout/ | the KLayout scripts: the frame the blocks share (frame.py), the column (col16.py with its block modules), the row periphery (rowdec.py), the line drivers (drivers.py), the core that places them (core.py), and the rule script (rules.py) |
| scripts/ | sequencer synthesis and its SPICE writer, the flow's figures, the sense clock gate's timing check, the seeded netlist shuffle, the results and figure tables, the crossings, the sizing sweep, the datasheet plots and the area table |
| benches/ | the decks; make_decks.py types out the macro decks beside it (func, func_inverse, access, droop, energy, standby, clockstop, core), and gombit/sa.py the sense threshold deck sa.sp |
| gombit/ | SNM extraction, critical-pulse bisection, the sense threshold bisection's deck writer, and the model bench that measures the model's parameters and checks it against a transistor read |
| tests/ | pytest tests; tests/cases holds the project's own inputs, tests/faults the planted faults |
| signoff/ | the three configurations (gombit, core, col16), the locked limits copy and the pending list |
| doc/ | the datasheet and its plots, the layout plots and their scripts, design review table, design failures, the column periphery's budget, crossings record, sizing sweep, model record and the sense clock gate's timing record |
