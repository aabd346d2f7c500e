# Gombit

Gombit is a 16-word by 16-bit single-port 6T SRAM macro for the IHP SG13G2 process, built from
sg13_lv devices at 1.2 V (1.08 to 1.32 V, -40 to 85 C). It is the scratchpad that sits beside a
processor core's register file. A read or a write takes one 10 ns access of eight 1.25 ns phases of
an 800 MHz clock, and the target is a 4.0 ns read access at the worst corner after extraction. The
cell is sized against read static noise margin, against the critical amplitude of a 3 ns current
pulse that drains its high node (the dynamic noise margin of "Static and Dynamic Stability Criteria
of 6T SRAM Bit Cell", sections II and III), and against a supply droop.

This release is a first cut: every block exists as transistors and the whole macro reads and writes
at every corner in ngspice, but the column is not drawn yet, so every figure below comes from the
schematic with estimated wire loads.

## Block diagram

```
          A[3:0] --> rowdec: abuf > predecoders (A1A0 gated by WLEN: nand3+inv; A3A2: nand2+inv)
                         > 16 x (nand2 > wldrv) --> WL[15:0] across 16 columns (column 15 is farthest)
 CLK 800 MHz -+
 RST_N, CEN --+  gombit_ctrl (SystemVerilog, sg13g2_stdcell)      +-- col16 x 16 ---------------------+
 WEN, WLW[1:0]+  Gray phase code P0..P7 --> PCH_B, WLEN, SAE, WE  | pch: two precharge PMOS, equalizer |
                                            drv on each line -->  | 16 x bitcell on BL/BLB             |
 D[15:0] ---------------------------------------------------->    | wdrv: NMOS pull-downs, keepers     |
                                                                  | sa: StrongARM on BL/BLB            |
 Q[15:0] <------------------------------- dout <-- srl (NAND SR latch) <-- sa outputs               |
                                                                  +-------------------------------------+
```

## Pins

| pin | direction | function |
|---|---|---|
| CLK | in | 800 MHz phase clock; each rising edge opens a phase |
| RST_N | in | asynchronous reset, active low; the first CLK edge after release opens P0 |
| CEN | in | access request, active high, sampled at the edge that opens P7 of the frame before the access |
| WEN | in | 1 for a write, 0 for a read, sampled with CEN |
| WLW[1:0] | in | wordline width in phases: 1, 2 or 3; 0 acts as 2 |
| A[3:0] | in | row address |
| D[15:0] | in | write data |
| Q[15:0] | out | read data, held until the next read's sense |
| VDD, VSS | supply | one supply for array, periphery and sequencer |

A and D must be stable from before the P7 edge to the end of the wordline window, and may change in
phases P(w+1) to P6. Back-to-back accesses meet this at 100 MHz.

## Access timing

Times are counted from the CLK edge that opens P0 (wordline launch).

| WLW | WLEN high | SAE (reads) | WE (writes) | precharge off |
|---|---|---|---|---|
| 1 | P0 | CLK-high half of P1 | P0 | P7 to P1 |
| 2 | P0 to P1 | CLK-high half of P2 | P0 to P1 | P7 to P2 |
| 3 | P0 to P2 | CLK-high half of P3 | P0 to P2 | P7 to P3 |

SAE is the CLK-high half of its phase, so the clock's duty cycle sets the sense window. The benches
use a 50% clock.

## Results

All figures below come from one run of `.ci/run` on a clean clone of this release (25 December
2026): `signoff run signoff/gombit.toml`, which ran every bench at every corner the specification
names and ended SIGNOFF OPEN, with every open item listed in signoff/pending. Every figure is from
the **schematic** with the estimated wire loads of gombit_core; nothing is extracted yet, although
the specification judges read_access, read_access_1ph and dnm_pulse on the extracted column. read_snm
is the mean minus 3 sigma over 30 fixed-seed mismatch samples at each corner; the other rows are one
run per corner. The last four rows are the project's own.

| row | figure | limit | tt | ss_cold | ff_hot | sf_cold | fs_hot |
|---|---|---|---|---|---|---|---|
| func_tt | func.bit_errors | ≤ 0 bits | 0 |  |  |  |  |
| func | func.bit_errors | ≤ 0 bits | 0 | 0 | 0 | 0 | 0 |
| read_access | access.t_read_ns | ≤ 4 ns | 3.071 | 3.485 | 2.903 | 3.253 | 3.228 |
| droop_hold | droop.bit_errors | ≤ 0 bits | 0 | 0 | 0 | 0 | 0 |
| dnm_pulse | dnm.i_crit_ua | ≥ 8 uA | 38.28 | 23.29 | 53.52 | 33.2 | 23.44 |
| read_snm | snm.read_snm_mv | ≥ 30 mV | 273.5 | 279.1 | 243.1 | 291.8 | 216.3 |
| standby | standby.i_standby_ua | ≤ 2 uA |  |  | 1.165 |  |  |
| energy | energy.e_access_pj | ≤ 3 pJ | 2.5 |  |  |  |  |
| read_access_1ph (stretch) | access.t_read_1ph_ns | ≤ 2.5 ns | 1.824 | 2.229 | 1.654 | 1.999 | 1.98 |
| write_margin (stretch) | wm.v_write_mv | ≥ 200 mV | 388.6 | 285.6 | 493.7 | 249.6 | 402.6 |
| func_decode | func.wrong_rows | ≤ 0 rows | 0 | 0 | 0 | 0 | 0 |
| access_data | access.bit_errors | ≤ 0 bits | 0 | 0 | 0 | 0 | 0 |
| access_wl_glitch | access.wl_excursion_mv | ≤ 100 mV | 10.61 | 7.723 | 15.87 | 10.66 | 9.121 |
| access_we_glitch | access.we_excursion_mv | ≤ 100 mV | 14.58 | 10.86 | 20.35 | 11.28 | 13.9 |

Energy per access at tt (energy bench, eight accesses alternating read and write, gate-level
sequencer): 2.50 pJ, of which the sequencer takes 1.51 pJ and the array, decoder, drivers and output
buffers 0.99 pJ. The sequencer is the Yosys netlist without clock buffers; the routed netlist with
its clock buffers is later work (see signoff/pending). Clock to WLEN, clock to wordline and clock to
SAE at tt are 0.45, 0.68 and 0.23 ns, and at ss_cold 0.71, 1.10 and 0.38 ns (access bench).

Open, and listed in signoff/pending: the model, the logic bench, the reset test, the flow, the drawn
column and its extraction, the planted faults, the datasheet, the crossings and the cell sizing sweep.

### Bench run times

Wall time of each run in the same CI run, eight ngspice runs at a time on eight cores, set-up of
about 40 s included. One access frame took about 20 s on the co-simulated sequencer (func at tt:
65 frames in 1318 s) and about 35 s on the gate-level one (access at tt: 13 frames in 475 s); each
bench's time-out (`minutes` in signoff/gombit.toml) is at least 1.8 times the longest run seen of
it, here or in the single runs while designing (standby at ff_hot once took 1391 s with five other runs
beside it).

| bench | frames | tt | ss_cold | ff_hot | sf_cold | fs_hot | minutes |
|---|---|---|---|---|---|---|---|
| func | 65 | 1318 s | 1354 s | 1412 s | 1238 s | 1261 s | 60 |
| access | 13 | 475 s | 1008 s | 512 s | 758 s | 444 s | 30 |
| droop | 18 | 387 s | 384 s | 384 s | 335 s | 339 s | 30 |
| energy | 26 | 786 s | | | | | 45 |
| standby | 18, then 40 ns | | | 589 s | | | 60 |
| snm, 30 samples a corner | | all five corners in 24 s | | | | | 5 |
| dnm | | all five corners in 36 s | | | | | 20 |
| wm | | all five corners in 1 s | | | | | 5 |

The whole of `.ci/run` took 2178 s (36 minutes) on this machine, and 2321 s in a second run on a clean clone that gave the same figures.

## Tools

| tool | use |
|---|---|
| `signoff` | the sign-off command: `signoff run signoff/gombit.toml` runs every bench at every corner and judges each row of the specification. Its last line is the verdict, and only SIGNOFF PASS is signed off; SIGNOFF OPEN means that every miss is listed in signoff/pending |
| ngspice 45 with d_cosim and Icarus (ivlng) | every transistor run, with the sequencer co-simulated in the function and droop benches |
| xschem | netlists the leaf cells in cells/ with the kit's xschemrc |
| Yosys, Icarus Verilog | synthesize the sequencer into sg13g2_stdcell and compile it for d_cosim |
| Python 3 with numpy and pytest | measurement code in gombit/ and its tests |
| IHP SG13G2 PDK under $PDK_ROOT | device models, standard cells |

## Commands

Build the netlists, the sequencer views and the macro decks, then run the unit tests:

```
make all
python3 -m pytest -q tests
```

Run one bench at the typical corner (the main command while designing):

```
make sim BENCH=access CORNER=tt
```

Run every bench at every corner, as CI does:

```
make signoff
```

`.ci/run` does all of this on a fresh clone, with a Python environment of its own in build/venv.

## Files

| folder | contents |
|---|---|
| cells/ | leaf cells as xschem schematics, and the two device symbols that carry junction areas |
| netlist/ | SPICE above the leaves: col16, rowdec, gombit_core (with the wire loads) and the sequencer's co-simulation view |
| rtl/ | the sequencer gombit_ctrl |
| scripts/ | sequencer synthesis and its SPICE writer |
| benches/ | cell decks, and make_decks.py, which types out the macro decks into build/benches |
| gombit/ | SNM extraction and critical-pulse bisection |
| tests/ | pytest tests; tests/cases holds the project's own inputs |
| signoff/ | the configuration, the locked limits copy and the pending list |
| docs/ | design review table and design failures |
