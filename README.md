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

RESULTS_TABLE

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
