# Column periphery at the thin pitch

The drawn macro's column is 3.60 um wide (the thin cell's width). Its devices must keep Act.b
(0.21 um) from the neighbouring column's, so a row of devices has 3.39 um between x = 0.105 and
3.495 um. Today's column is 5.20 um wide, and seven of its device rows are wider than that (design
review DR-40). Each block folds inside its own column and keeps every device of its schematic at its
size: a device split into parallel fingers merges back in LVS, and no cells/*.sch changed.

## Rows

Widths are the Activ extent of each row of devices (Activ islands that hold a gate, ties left out);
heights are the row's Activ height, and for each block the height between its two rail centres,
which is what it adds to the stack. Today's figures are measured from the column drawn at commit
5d4b51e (`make layout`), the thin ones from sa, srl and wdrv drawn alone at commit 7766de4
(layout/sense.py and layout/wdrv.py). Each thin block passed the kit's DRC and signoff's LVS alone
(`signoff run --only drc,lvs` on a scratch configuration of kind analog listing sa, srl and wdrv).
pch and dout are redrawn at the pitch with the array; their rows already fit and are listed as today.

| block | row | devices (w/l um) | width today | width at 3.60 | row height |
|---|---|---|---|---|---|
| pch | precharge | P1, EQ, P2 0.2/0.13 in one strip | 2.01 | 2.01 | 0.2 |
| wdrv | pull-down stacks | N1, N2 (BL stack), N4, N3 (BLB stack) 0.5/0.13, one mirrored strip BL, WE, n1, DB, VSS, D, n2, WE, BLB | 4.10 with the inverters (4.80 in DR-40, with its pads) | 1.94 | 0.5 |
| wdrv | NMOS inverters | NW, ND 0.15/0.13 | in the row above | 1.95 | 0.15 |
| wdrv | PMOS inverters | PW, PD 0.3/0.13 | 3.76 with the keepers (4.40 in DR-40) | 1.89 | 0.3 |
| wdrv | keepers | P1, P2 0.15/0.13 in one strip BL, P1, hd, P2, BLB | in the row above | 1.44 | 0.15 |
| wdrv | head | PH 0.3/0.13 | 0.87 | 0.81 | 0.3 |
| sa | reset and output PMOS | R3, BP2 and BP1, R4 0.15/0.13 | 2.32 (R3, R4) | 3.39 | 0.15 |
| sa | latch PMOS | R1, P1 and P2, R2 (P 0.3/0.3, R 0.3/0.13) | 4.70 (with BP1, BP2) | 3.39 | 0.3 |
| sa | latch NMOS | N1, N2 0.6/0.3 | 4.70 (with BN1, BN2) | 2.37 | 0.6 |
| sa | output NMOS | BN2, BN1 0.3/0.13 | in the row above | 2.25 | 0.3 |
| sa | input pair, lower | I1, I2 one 0.75/0.2 finger each, a dummy inside each | 4.80 (tail, dummies, both pairs) | 3.39 | 0.75 |
| sa | input pair, upper | the same: I1 and I2 are each two 0.75 fingers, 1.5/0.2 | in the row above | 3.39 | 0.75 |
| sa | tail | T 1/0.13 as two 0.5 fingers | in the input row | 1.32 | 0.5 |
| srl | NMOS | NA, NB, NC, ND 0.3/0.13 | 4.70 | 3.39 | 0.3 |
| srl | PMOS | PA, PB, PC, PD 0.6/0.13 | 4.70 | 3.39 | 0.6 |
| dout | PMOS | P1 0.5/0.13, P2 1/0.13 | 1.86 | 1.86 | 1.0 |
| dout | NMOS | N1 0.3/0.13, N2 0.6/0.13 | 1.89 | 1.89 | 0.6 |

## Block heights

| block | today (rail to rail) | at 3.60 (rail to rail) | what grew |
|---|---|---|---|
| pch | 1.9 (its rail to its top) | 1.9, as today | |
| wdrv | 4.93 | 6.98 | the inverters and keepers in rows of their own; D down the middle to a bar with a stack outside each bitline |
| sa | 6.42 | 9.38 | the pair in two rows, the output inverters in rows of their own, a crossover track between the latch NMOS and the output NMOS |
| srl | 3.08 | 3.54 | the inputs come in on poly over the PMOS row |
| dout | 3.33 (to the bottom edge) | 3.33, as today | |
| blocks | 19.7 | 25.1 | |
| the whole periphery under row 0, with the array's end row and ties over the precharge | 21.65 | 27.17 | |

The periphery comes to 27.17 um under row 0 in the assembled thin column (`make layout` at commit
4df7ae8, as layout/col16.py prints it), under the 30 um the drawn macro allows (architecture, "Drawn
macro"); today's column spends 21.65 um there (commit 5d4b51e).

## How each block folds

- sa: each half holds its own latch side and the output inverter driven by the other side, so the
  inverter's gates share the half's cross-coupled gate line (the left half's inverter makes OUTN from
  lp, the right half's OUTP from ln); OUTN leaves at x = 1.35 um, OUTP at its image 2.25 um. The input
  pair is two rows of x1, I1, t, dummy, t and its image, the dummies shorted on t and dropped by LVS.
  The latch's lines cross once in the middle, ln in poly under lp's Metal1, each line on Metal1 from
  its drains to the crossover and in poly on to the other half's gate line.
- srl: today's rows, moved in to 0.105 um from the edges; S comes from the right (OUTP) and R from the
  left (OUTN) on Metal2 at the sense amplifier's outputs; Q leaves at x = 1.35 um (sense.X_Q).
- wdrv: both pull-down stacks in one strip, mirrored about the middle, the WE device on the bitline
  side and the data gates inside (DR-25); D comes down the middle on Metal4 (wdrv.X_D) to a bar with a
  stack to the data gate line outside each bitline.

## On the drawn column

Runs at commit 4df7ae8, the thin column assembled by layout/col16.py from the thin array, pch, wdrv,
sa, srl and dout (`make all`), extracted by signoff (Magic, capacitance only):

| run | corner | figure |
|---|---|---|
| `signoff run signoff/col16.toml --only drc,lvs` | | DRC and LVS pass |
| `signoff sim signoff/col16.toml column --corner tt` | tt | split 1183.6 mV (column_split, at least 150), 0 read errors (column_read) |
| `signoff sim signoff/gombit.toml sa --corner tt` | tt | systematic_mv 0.268 (sense_systematic, at most 10); offset_mv mean + 3 sigma over 30 samples 46.17 mV (sense_offset, at most 100) |
| `signoff sim signoff/gombit.toml sa --corner C --samples 0` | ss_cold, ff_hot, sf_cold, fs_hot | systematic_mv 0.539, 0.802, 0.270, 0.537 |

The bisection resolves 0.54 mV, so these trip points are within a step or two of zero. The 30-sample
offset was run at tt alone; the other corners' offsets were not run. The 5.20 um column gave 1.891
(systematic) and 61.57 mV (offset) at tt in the CI run of commit b6572b2.

Couplings of the extracted column (`signoff extract signoff/col16.toml col16`, fF) that the sense
path's symmetry rests on (design review DR-24, DR-25):

| net | to x1 + x2 | to VDD | to VSS | node total |
|---|---|---|---|---|
| ln | 0.128 | 0.256 | 0.419 | 1.399 |
| lp | 0.129 | 0.269 | 0.398 | 1.415 |

| line | to D | to DB | to WE | to WEB | wiring total |
|---|---|---|---|---|---|
| BL | 0.104 | 0.007 | 0.109 | 0.209 | 12.40 |
| BLB | 0.127 | 0.064 | 0.101 | 0.040 | 12.33 |

A D edge in a read moves D and DB apart, so it reaches BL through 0.104 - 0.007 = 0.097 fF and BLB
through 0.127 - 0.064 = 0.063 fF; the 5.20 um column after DR-25's fix had 0.013 and 0.067 fF. WEB
stays high through a read.

At commit 7c181b5 the column failed DRC in three places (Mn.b): the assembly's VDD link from the output
buffer's rail to the latch's ran on Metal2 at x = 1.05 um, 0.10 um from the latch's Q and R lines at
1.35 um. The assembly now puts the link on a free track (commit 744f481), and the runs above are on it.
