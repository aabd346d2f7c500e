# Design failures

Each entry is a failure met while the macro was built, with its cause and the fix that went in.

| what failed | cause | fix |
|---|---|---|
| Every read of the first core transient returned 0, and the decoder never selected a row | SPICE names are not case-sensitive: the internal nets `a0` and `sae` in rowdec and gombit_core were the same nodes as the ports `A0` and `SAE`, which shorted each address buffer and line driver input to its output | internal nets renamed (`at0`/`af0`, `sae_line`, `pchb_line`, `wlen_line`, `we_line`) |
| A scratch core bench drew about 2 mA of static current (27 pJ per access) | the kit's cells list their output first (`sg13g2_buf_2 X A VDD VSS`, `sg13g2_inv_1 Y A VDD VSS`); the bench wired input and output the other way round | the deck writer follows the kit's port order |
| The operating point of the 256-cell array failed ("timestep too small" on the first time point) | 256 bistable cells and 16 SR latches give the solver no preferred state | every macro deck starts cells and latches from `.ic` |
| A 60 ns core transient took 5 minutes | a 10 ps print step also capped the time step at 10 ps for 1,900 PSP devices | the macro decks use a 0.1 to 0.5 ns print step and let the truncation error set the step |
| The function bench timed out after 40 minutes at tt | every clock edge of the co-simulated sequencer is an XSPICE event; ngspice cuts the time step and drops trtol to 1 at each, and the sparse solver refactors 3,000 nodes each step | KLU solver and `xtrtol=7` (the analog default) for the co-simulated decks: 2.25 frames went from 138 s to 79 s; the access bench reads both polarities in one access, one column each, which cut it from 28 to 13 frames |
| The access bench reported a 537 mV wordline excursion | the check also covered the operating point and reset, before the sequencer had set its outputs | the excursion check starts at the first P0 edge; a wordline window runs from 0.3 ns before its P0 edge to 1.5 ns after its P(w) edge |
| The first sequencer drew 1.565 pJ per frame | synthesized next-state logic with an xnor2 and an inverter, decode cells with internal inverters, and an SAE enable that toggled at every edge | phase flip-flops whose Q_N supplies the complements, next state in three a22oi cells, SAE enable taken from the window terms: 1.478 pJ per frame at tt (gate-level run of the sequencer alone) |
| The request registers stayed unknown in Icarus while RST_N was low from time 0 | a behavioural asynchronous reset waits for a falling edge that never comes | kit dfrbpq_1 flip-flops, whose reset acts on the level |
| The co-simulated sequencer gave SAE the same delay as WLEN | d_cosim has one output delay, so a read got about 0.3 ns more bitline split than the gate-level sequencer gives | d_cosim delay 40 ps and a 350 ps XSPICE delay on PCH_B, WLEN and WE, matching the gate-level netlist at tt |
| The access bench found no operating point at ss_cold ("timestep too small" after gmin and source stepping) | the kit's clock gate (sg13g2_lgcp_1) leaves one node of a transistor stack connected only to off devices in each clock state; at ss and -40 C its leakage is too small for KLU's pivoting, while the sequencer alone converged without the clock gates and with the Sparse solver | the decks with the gate-level sequencer (access, energy, standby) select the Sparse solver with `.option sparse`; the co-simulated decks keep KLU |
| The access bench at ss_cold reported a 259 mV wordline excursion | not a glitch: the tail of the intended wordline fall. At ss_cold CLK to WLEN takes 0.74 ns and WLEN to the wordline below 0.1 V another 0.71 ns, so the wordline was still at 0.26 V when its window closed 1.5 ns after the P(w) edge; the slow edge came from the 0.3u pull-ups of the predecode NAND3 and row NAND2, the 0.3u pull-down of the predecode inverter and the 0.5u pull-down of the wordline driver | decoder gates widened (nand3 0.8u/0.5u, inv 0.5u/0.8u, nand2 0.7u/0.5u, wldrv 1.0u/1.5u): WLEN to the wordline below 0.1 V went from 0.71 to 0.56 ns at ss_cold and the launch stayed at 0.47 ns, in a development run of the row decoder alone with 16 loaded rows |
| The standby bench at ff_hot timed out after 30 minutes | with KLU the gate-level deck needed source stepping for its operating point after both gmin steppings failed, and its 18 frames and 40 ns tail ran past 30 minutes with five other runs beside it; the same deck with the Sparse solver took 1391 s beside the same load | the Sparse solver for the gate-level decks (as for the ss_cold operating point above) and a 60-minute time-out: 1391 s beside five other runs, 589 s in the CI run |
| The sense amplifier's offset bench gave a sigma of 24.6 mV at tt, and one of 30 samples stopped with "timestep too small" | at ngspice's default reltol the regeneration of a near-balanced StrongARM is decided by solver error: a sample that the kit's mismatch leaves nearly balanced came out at -1.7 mV against 2.3 mV at reltol 1e-4, and the default tolerance both widened the spread and stalled one decision | the sa deck sets reltol 1e-4, which gave a sigma of 13.5 mV at tt on the same seeds, the same thresholds at a 5 times finer print step, and no stalled run |
| Without any mismatch, the offset bench found the clearing threshold at +25.7 mV at ff_hot, the setting one at +2.2 mV | the buffers after the latch nodes switched at mid-rail; at ff_hot both latch nodes dip together before one recovers, so both buffers fired and the NOR SR latch was set and cleared in the same decision | buffers with N 0.3u and P 0.15u switch low enough that only the losing node crosses: +2.2 and +1.8 mV at ff_hot without mismatch |
| signoff refused the rule script as a bench of signoff/col16.toml: "the command of bench rules never read $SIGNOFF_NETLIST" | signoff takes a command bench's figures as a simulation of the extracted netlist; LU.b and the wide-metal spaces are measured on the GDS, which has no netlist to read | the rule script is a command bench of signoff/gombit.toml (kind models) with `no_corners` and no cell, where signoff judges a command bench that reads no netlist, as it does the logic and flow benches; its three rows moved there with it |
| The first substrate tie of the drawing primitives failed pSD.k (0.249 um2 against 0.25) | its pSD enclosure was rounded to the grid before it was rounded up | the size is rounded up with math.ceil on grid units |
| The macro's wordline stayed 84 mV up after its window closed at ss_cold once the column was extracted (access_wl_glitch, limit 100 mV) | the drawn column puts about 52 fF on each wordline across 16 columns (cells and Metal3), where the estimate had 28 fF, so the 1.0u pull-down of the wordline driver ended it late | wordline driver at N 1.5u, P 2.5u: 18 mV at ss_cold (access bench, extracted column), and the one-phase split there rose from 206 to 339 mV |
| The access bench at ss_cold took 1719 s, 14 minutes of it in the operating point | the kit's latches leave stack nodes between off transistors, whose leakage at -40 C is too small for Newton: KLU failed, Sparse passed only by source stepping; a start from .ic without an operating point (uic) kicked the cells through the supply's step (a node set to 0 came up at 0.51 V) | `.option rshunt=1e12` in the gate-level decks (1 pA at 1 V a node, about 10 nA over the macro): the operating point converges by gmin stepping with KLU, and the access bench at ss_cold took 353 s |
| The droop bench at tt stopped at 103.6 ns in the CI run ("timestep too small; timestep = 6.25e-22: cause unrecorded"), in the read of row 8, every other corner passing | gear's step collapsed at one point of the co-simulated frame; the same deck with reltol 1e-4 ran through with 2.5 times the time points | the co-simulated benches (func, droop, clockstop), whose figures count bits, use the trapezoidal rule at the same tolerances: droop at tt ran through with 0 errors. The timed and energy benches keep gear, since trap moved the access bench's figures by up to 20 ps and its excursions by 10 mV |
| The one-phase read took 2.511 ns at ss_cold in the CI run on the extracted column (read_access_1ph, stretch row at 2.5 ns), and 2.52 ns at ss, 85 C, 1.08 V in the crossings run | from SAE at half supply to Q took 0.86 ns at ss_cold; the SAE line across 16 columns rose in 192 ps (20-80%) from its one driver, and the slow edge stretched the sense amplifier's decision (SAE to its latch node at half supply 0.21 ns). Development runs of the access bench at ss_cold with the extracted netlist edited: sense buffers doubled 2.495 ns, latch pull-ups 1.0u 2.455 ns, both 2.435 ns, output buffer 1.7x 2.481 ns, a second SAE driver 2.433 ns, a third 2.436 ns | a second line driver in parallel on SAE (gombit_core, and the column bench as in the macro), which leaves the drawn column as it is: the line rises in 135 ps, the one-phase read takes 2.424 ns and the two-phase read 3.680 ns at ss_cold (signoff sim of the access bench) |
| The sense_offset row was judged at tt alone in the CI runs, where the specification asks for every corner | signoff runs a row with mismatch samples at the typical corner unless the row lists its corners, and the row listed none | the row lists the five corners; signoff sim of the sa bench gave 38.4 mV at ss_cold and 38.4 mV at sf_cold (mean + 3 sigma, 30 samples) before the CI run |
| The timed model's read testbench stopped with "Q did not move" on its third read | the testbench presented the next address just after the P7 edge that had sampled the request, which breaks the input window, and the model put X on the row and on Q as the pins table says | the testbench presents each access in P4 of the frame before |
| A write in the model could leave every row unknown (found on reading the code, seen in no run) | the write and the row selection were separate processes woken by the far wordline's rise, and Icarus runs such processes in no fixed order | the wordline's rise selects the row and then calls the write |
| The model bench's bitline capacitance came out at 15.3 fF from a bitline driven 87 mV below ground | a 10 uA probe pulse for 2 ns took 20 fC from a line of about 15 fF, so the drop was not linear | a 2 uA probe, a drop of about 0.27 V |
| The model bench's first sense table at tt had two points at the same 1.2 V split | SAE delays of 0.4 to 1.6 ns after the wordline let the drawn column's 15 fF bitline empty | SAE delays of 0.08, 0.15, 0.3 and 0.8 ns, splits of 0.16 to 1.2 V at tt |
| The first circuit fault for the model, the line driver's output PMOS at 0.3 or 1 um instead of 3 um, stopped the transistor read at ss_cold instead of slowing it | SAE is the CLK-high half of its phase, so a slower SAE edge shortens its pulse at the far sense amplifiers until the read fails; a crash is no catch | the fault moved to the read path after the sense amplifier: the output buffer's PMOS at 0.1 um gives 5.49 ns at ss_cold and still reads (0.15 um gave 3.90 ns, a 0.3 um buffer length 3.81 ns, a 0.5 um length shorted Q to VSS in the drawn column) |
| The model's read testbench stopped with "Q did not move" on the slow fault above | it timed each read for 5 ns after P0 only | each read is timed up to the next P0 edge while the next access's inputs are set beside it |
| The model bench's column runs took the wordline down before its rise had ended for SAE delays of 0.08 and 0.15 ns (ngspice warned "non-increasing PWL time points", which the bench ignored), so the split table's early points came from a collapsing wordline: 341 mV at 150 ps and 930 mV at 300 ps at tt | the wordline's fall was scheduled at the start of SAE's edge, which came less than one wordline edge after the rise began | the wordline falls t_wl_fall - t_sae after SAE's 50% point, as in the macro; the bench checks that every PWL time rises and fails on ngspice's warning. At tt the column gives 162, 491 and 1024 mV at 80, 150 and 300 ps (signoff sim of the model bench at tt, commit d928ce3) |
| The model's split as I x t / C put 889 mV at the one-phase sense at ss_cold, where the transistor read has 573 mV, and 311 mV at 80 ps at tt where the column has 162 mV | the access device turns on during the wordline's rise, so the bitline does not fall at full cell current from the wordline's 50% point; the current was taken from the slope between 50 and 250 mV below the rail | the model follows the column's measured (time, split) pairs at five SAE delays, linear between them and held after the last: 611 mV against 573 mV at ss_cold (6.6%) and 1158 against 1187 mV at tt (2.5%), rows model_split_1ph |
| The model's margins acted only at zero or below, and its critical pulse needed a width of 3.0 ns whatever its amplitude, so 1000 uA for 2.9 ns and 37 uA for 1 us both left the cell as it was | the width was typed in as a threshold and the amplitude compared with the 3 ns critical current alone | the critical pulse is measured at 0.5, 3 and 20 ns (39.6, 38.3 and 38.1 uA at tt; 27.0, 23.3 and 23.0 uA at ss_cold) and the model flips a cell when the pulse's charge reaches the critical charge interpolated at its width; reads go X below the specification's 30 mV of read SNM and writes below its 200 mV of write margin |
| Without its plusargs the model ran at a development run's values (t_sae 0.2418 ns against 0.2302), and a misspelt `+t_sae=0.6` changed nothing | every parameter had a default | every parameter is required and printed back, and the model bench compares the printed values with those it passed; the phase and the sense offset became parameters, the offset from the sense amplifier bench's figure at the corner |
| The model's one-phase read came out 0.1 ns short (2.125 ns against the 2.225 ns worked by hand) in its known-answer test | the second read's timer started when the first read's checks ended, 0.1 ns after its own P0 edge, so it took that moment as the edge | each read is timed up to its P7 edge, so the next timer waits for its own P0 edge |
| ORFS stopped at link_design with "Error: stoi" | OpenROAD's Verilog reader takes the `dont_touch` attribute as an integer and stops at the RTL's "true" | the flow places the project's own synthesis, written without attributes; flow/keep.tcl sets dont_touch on the 16 kit cells in OpenROAD |
| The stock power grid failed with PDN-0185 | its TopMetal1 straps need a wider core than 43 um | flow/pdn.tcl: Metal1 rails and TopMetal1 stripes at a 20 um pitch, no ring |
| global_connect skipped the dont_touch cells (ODB-0383), leaving their supplies unconnected | global_connect does not touch dont_touch instances | flow/keep.tcl connects the supplies before setting dont_touch |
| The tree builder stopped with ODB-0370, and then crashed (signal 11) on x_b | it cannot reconnect the clock pin of a dont_touch flip-flop; x_b is a divider's own output and also data to y_flop | flow/cts_pre.tcl frees the clocked cells and flow/cts_post.tcl keeps them again; the tree is built on CLK alone |
| repair_timing after the tree stopped with ODB-0445 | a known problem with the default non-default rule | the tree is built with `-apply_ndr none` |
| The tree added 3 buffers, upsized to buf_16, in front of the three CLK pins: 0.24 ns of CLK latency at the slow corner, a -0.21 ns setup miss on WE and clock energy every cycle | the builder always inserts a root and a second level | flow/cts_post.tcl removes them, as the plan keeps the free clock unbuffered (DR-2) |
| The first SDC gave -0.97 ns of setup slack | the half bit and the request registers were checked over one phase into decode terms that are off when they move (x = y = 0 at P3 and P7) | two-phase multicycle paths with their reasons in the SDC; the release of PCH_B stays one phase |
| `remove_buffers` given one string of names reported "not found" and then removed all 8 buffers in the design | it takes the names as separate arguments | `remove_buffers {*}$names` |
| With the routed sequencer the macro benches' operating point failed at ss_cold after gmin and source stepping, took source stepping at the other corners, and the standby run at ff_hot took 40 minutes instead of 89 s | not the routed netlist: with the kit's latches and transistor stacks at -40 C, KLU's operating point depends on the order of the netlist's lines (design review DR-31: the synthesized sequencer alone converged in 301 iterations and, with its lines reordered, failed gmin and source stepping), so any change to the netlist could tip it either way. This row first blamed small netlist changes, the repair buffers, buf_1 and the flow's own synthesis; those development runs compared netlists whose lines also came in another order | the gate-level decks define the operating point at its source (next rows): the sequencer is held in reset through it. On the routed netlist the access bench at ss_cold took 290 s, the standby bench at ff_hot 105 s, the energy bench at tt 297 s and the model bench at ss_cold 175 s, one at a time beside one other run (signoff sim, commit b4e68ba; the model at 9636a73, whose periphery block takes the same start); the CI run's synthesized netlist took 299, 128, 311 and 158 s. The flow still places the project's own synthesis, for the reason in the link_design row above, now synthesized in the same run (flow/run.sh) |
| A shuffled routed netlist (the sequencer's lines in a seeded random order, scripts/shuffle_netlist.py, seed 1) failed the access deck's operating point at ss_cold under KLU although every flip-flop output was started at its reset value by `.ic` and RST_N was low: gmin stepping, source stepping and ngspice's transient fallback all failed in 470 s (development run: the access bench's ss_cold deck as `signoff sim` wrote it at commit e2da8e6, the sequencer's subcircuit shuffled with `python3 scripts/shuffle_netlist.py DECK OUT --seed 1`, the transient cut to 5 ns, run by hand with signoff's start-up file; routed netlist at 40% utilization; the sequencer-alone decks below take the same header, sources and netlist with five line drivers into 80, 20, 50 and 50 fF) | starting the flip-flops does not remove the order dependence, since the nodes that make the matrix ill-conditioned lie elsewhere: ngspice flagged a sense amplifier's latch node (xsa_lp) as singular in the access deck and, in the sequencer alone with five line drivers as loads, RST_N; the stacks inside the kit cells stay free under any `.ic` on nets. In that short deck, with the flip-flops, RST_N and CLK started, seed 1 still failed gmin and source stepping, and with every net of the sequencer started seeds 2 and 3 did | the gate-level decks skip Newton, gmin and source stepping and take ngspice's transient operating point (`optran 0 0 0 100p 10n 0`: 10 ns in 100 ps steps, supplies on) from the reset state, where the capacitors keep every step well conditioned: the sequencer alone converged for the netlist in its own order and for seeds 1 to 10 with the flip-flops at their reset values (2 to 105 s), and the access deck at ss_cold converged in its own order (25 s, 913 iterations for the op and 5 ns) and for seeds 1, 2 and 3 (191, 20 and 86 s), each with the cells and bitlines at their levels. Reset held through that transient sets the flip-flops by itself (the sequencer alone without `.ic` ended in the same state for the same orders); the `.ic` stays, so that the start holds from the first step |
| With both taps of the sense enable moved to the flip-flops' Q_N outputs (x_b and y_b), PCH_B's fall missed setup by 0.027 ns at the slow corner | x_b also clocks the half bit's flip-flop, so the extra load delayed half_b and with it the request registers that release precharge | only y moved to y_b (as design review DR-31 found); x keeps its tap and one repair buffer |
| With buf_1 allowed, repair_timing placed five buf_1 in the sequencer where it places two buf_2 (flow/run.sh with DONT_USE_CELLS empty, commit e2da8e6 with its SDC) | a buf_1 fixes less of a path than a buf_2, so repair takes more of them | buf_1 stays dont_use; each buffer is one more cell switching in every frame |
| The access bench at ss_cold on the routed sequencer printed a wordline excursion of 189.7 mV (row access_wl_glitch, 100 mV), where the synthesized netlist gave 17.7 mV in the CI run; with WLEN behind a repair buffer (a development tree before commit e2da8e6), and 164.9 mV once WLEN's budget took it off that buffer (commit e2da8e6); signoff sim of the access bench at ss_cold each | the tail of the wordline's intended fall, as in the 259 mV row above: the routed wires' capacitance (x 6.0 fF, y 5.2 fF and others at 40% utilization) delayed WLEN's fall by 80 ps at ss_cold (0.573 against 0.493 ns from the P2 edge, the sequencer alone into its line drivers; the same netlist without its wire capacitors gave 0.493 ns), and a repair buffer between the wordline gate and WLEN had added more | WLEN's budget is the access budget's 0.35 ns from WLEN to the far wordline, so repair leaves WLEN on its gate; the sequencer is placed at 70% utilization instead of 40%, which shortens its wires (WLEN's fall 0.542 ns) and leaves one repair buffer: 39.0 mV at ss_cold, read access 3.662 ns, one-phase read 2.422 ns, every access row met (signoff sim of the access bench at ss_cold, commit b4e68ba, 290 s) |
| The chosen cell (PD 0.5, AX 0.3, PU 0.15 um) writes at 249.6 mV at sf_cold, 0.4 mV under the project's 250 mV aim; the 200 mV stretch row holds | pull-up ratio 0.5 at cell ratio 1.67; the kit's narrow-width effect makes a 0.2 um pull-up barely stronger than a 0.15 um one (28.8 against 28.4 uA at fs_hot), and in the cell sizing sweep it writes more easily (265.6 mV) | not changed: every row holds, and a 0.2 um pull-up or a 0.35 um access device (cell sizing sweep) would need the drawn column redrawn and extracted again |
| The droop bench at ss_cold printed no bit_errors figure once it judged the cell nodes: it found 256 of 512 | each probe started at -1 V and a node counted as found when its value was at or above 0 V, but a node held at VSS sits a few microvolts below 0 V at ss_cold | the probes start at -100 V and a node counts as found above -50 V, in the hold checks and in the rail checks of the energy and standby benches |
| The drawn column's sense amplifier tripped at -15.0 mV without mismatch at tt (sa bench on the column's own BL and BLB ports, development run), where its schematic trips at 0.003 mV | the latch's cross-coupling lines ran at two heights, ln beside the NMOS row and lp beside the PMOS row: ln coupled 0.138 fF to x1 and x2 where lp coupled 0.077 fF, and 0.330 fF to VDD where lp coupled 0.494 fF; with every coupling of ln and lp to other nets taken out of the extracted netlist the same run tripped at 0 mV | a crossover in the middle of the latch, each line on the high track in one half and on the low track in the other (the rows below) |
| The first crossover, ln down through the middle on Metal2 between the x1 and x2 lines, tripped at -9.0 mV at tt | ln coupled 0.33 fF to x1 and x2 against lp's 0.15 fF, and 0.166 against 0.134 fF to SAE over the poly line that joined the two SAE bars through the latch; taking the x couplings out of the extracted netlist moved the trip by +18 mV and taking the SAE couplings out by -15 mV (development runs), so SAE weighs about 450 mV/fF and x1 and x2 about 100 mV/fF | SAE reaches the reset bar from a second Metal3 line joined to the first on the column's edges, with no poly through the latch; both lines step through a middle track on the same path, ln in poly under lp in Metal1; the x1 and x2 lines moved 0.24 um out from the middle: x couplings 0.105 and 0.045 fF on both lines, SAE 0.119 and 0.117 fF |
| The same-path crossover tripped at +9.0 mV at tt and +14.9 mV at ff_hot | ln's poly over the field coupled 0.034 fF more to VDD and 0.066 fF more to VSS than lp's Metal1 above it; a 0.1 fF capacitor from lp to VSS added to the extracted netlist brought the trip to 0, +2.9 and +3.0 mV at tt, ff_hot and ss_cold | lp carries poly over the field on its own gates (BN2's pad drawn down to 2.20 um, N1's gate 0.25 um wider between the rows): 0.0, 3.0 and 3.0 mV at tt, ff_hot and ss_cold (sense_systematic, signoff sim of the sa bench without mismatch) |
| BL had 0.115 fF less wiring and 0.09 um2 less junction than BLB (extraction) | the 16 rows are mirrored in pairs, so BLB's contacts at rows 0 and 15 lie on the array's edges, each with one access device, while every BL contact is shared by two | an end row under row 0, its wordline and q at VSS, shares row 0's BLB contact: each line has eight shared contacts and one at an end, 17 access devices and 1.555 um2 of junction; wiring 9.16 against 9.13 fF |
| The thin bitcell with VSS on the column's edges, where the frame first put it, did not fit 3.60 um (budget from the kit's rule values, layout/array.py) | the wordline's poly-to-Metal3 stack needs a Metal2 pad Mn_b (0.21 um) clear of an edge VSS line and the NMOS column's contacts M1_b clear of that pad, which moved each NMOS column 0.16 um inward, past the NW_c + NW_d (0.62 um) that the PMOS columns leave; the kit's arrangement, which the budget follows, has its wordline stacks on the cell's edges and VSS over the NMOS columns | the wordline stacks on the column's edges (0.21 um from the next column's), the array's VSS lines over its NMOS columns 0.625 um in from each edge, joined to the periphery's edge VSS lines by the VSS rail under the end row; the bitlines moved to 1.20 um from the edges |
| The first thin array failed DRC (signoff run --only drc, scratch configuration of the array alone and of two abutted columns): M1.c1 at every bitline contact, V1.c1 at every wordline via, M1.d at the ground pads, pSD.b at the top tie row | the bitline contact's Metal1 had no endcap toward the edge nor above or below (a corner); the wordline via's pad had 0.01 um on three sides; the ground pad that two rows share was 0.061 um2; the top substrate ties' pSD lay 0.225 um from the PMOS pSD | the bitline contact capped 0.05 um toward the edge, the wordline contact 0.01 um farther out and the NMOS column 0.01 um farther in (NWell gap 0.625 um); the wordline pad capped over its via; the ground pad 0.43 um tall; the top substrate ties 0.125 um toward the edge |
| The precharge redrawn at 3.60 um failed DRC (Gat.d, Cnt.f, contact bars, Cnt.g1 and pSD.e under its strip) | its two NWell ties under the VDD rail, placed for the 5.20 um column, lay under the strip's gates and merged with the sources' contacts | one NWell tie across the column under the rail, as in the output buffer; the strip raised so that its pSD keeps pSD_i over the gates and Cnt_g1 from the tie's contacts; PCH_B's stacks moved off the middle, between the VSS and bitline lines, so that the array's VDD line runs down the middle to the rail |
| A D edge moved the floating bitlines of a column 44 to 55 mV apart (design review) | the data-gated device of each pull-down stack had its drain on the bitline, and D's strap and pad ran under BLB: BLB to D 0.220 fF, BL to D 0.027 fF, BL to DB 0.109 fF | the WE device on the bitline side of both stacks, off in a read; the stacks moved under their bitlines with the data gates inside them, so that neither D nor DB crosses a bitline: BLB to D 0.121 fF, BL to D 0.027 fF, BL to DB 0.014 fF, BLB to DB 0.054 fF; the pins table holds D through the CLK-high half of P(w) |
| signoff refused the sense_systematic figure at tt, 0.0069 mV, as "not printed in mV" | the middle of the two thresholds, each on a 6 mV grid, lands near zero when the trip point does | the sa bench lists systematic_mv in as_printed |
| The first cut of the sense threshold bisection, with the trial sense one 1.25 ns phase after the decisive one and the split moved over 50 ps once the decisive sense's SAE had fallen, stopped at the bracket's high end at tt: the split was 138.064 mV as the trial's clock rose, against the trial's 138 mV and the bench's 0.05 mV check (development run of the sa bench without mismatch) | SAE is low for only about 0.4 ns of a 1.25 ns phase; the bitlines settle through 1 kohm with a time constant of about 45 ps, and the falling SAE kicks both lines up by about 12 mV, so a 276 mV move needs some 0.4 ns to come within 0.05 mV. Read at SAE's half rise instead, the split is already moved by the sense amplifier's own kickback (137.93 mV for 138) | the trial sense's clock rises 1.5 ns after the decisive one's, each pulse the CLK-high half of the macro's 1.25 ns phase; each trial checks the split as its clock starts to rise and prints the split at SAE's half rise, as the ramp did |
| In a development deck of an RC, a PWL corner that `alter` added to a paused transient was stepped over: a 50 ps edge of 200 mV fell inside one 0.1 ns step and the node overshot by 25 mV | ngspice takes a PWL source's breakpoints from the corner times it has when the transient starts | the sense threshold bench writes the corners of all 22 trials into its bitline sources, and its control section alters only the values in each trial's two slots |
| With the next trial's decisive sense 1.5 ns after the trial sense, the bisection printed no figure at ss_cold: Q stood at 0.75 to 0.97 V of 1.08 V when read 1.45 ns after the trial's clock edge (all 30 samples and the run without mismatch, development deck) | within a few millivolts of the threshold at ss_cold the sense amplifier's output reaches 0.9 V only as SAE falls, the SR latch turns over after that, and Q reaches its rail about 1.7 ns after the clock edge (7.55 mV, no mismatch) | Q is read 2.45 ns after the trial's clock edge and the next decisive sense follows 0.05 ns later, 4 ns a trial; a Q that is at neither rail still voids the run |
| The ramp deck's up threshold at ss_cold without mismatch, 15.84 mV, was the split of the sense after the one that set Q: Q crossed half supply at 41.904 ns, 1.09 ns after the setting sense's SAE half rise at 40.81 ns, and the deck took the first SAE rise after Q's crossing less 1 ns, the next sense at 42.064 ns, one 6 mV step higher (signoff sim of the ramp deck at commit 44b748f) | near the threshold at ss_cold Q follows its sense by more than the deck's 1 ns window | the bisection judges each trial's Q at a fixed time after its own sense: 7.55 mV up, -5.93 mV down and a trip point of 0.81 mV at ss_cold, where the ramp printed 15.84, -9.83 and 3.00 mV |
| Against the ramp on the same 30 samples at tt, the bisection's threshold lay beyond the ramp's figure, on the side a ramp cannot give, by more than its own 0.54 mV resolution in 4 samples: up 22.59 against 21.49 mV (sample 12) and 42.02 against 39.52 mV (sample 24), down 7.03 against 8.49 mV (sample 13) and -4.31 against -3.53 mV (sample 1); two development versions of the bisection, 3 and 4 ns a trial, differed by up to 1.08 mV on the same samples | the sense amplifier remembers its previous senses across a phase. Sample 12 with the ramp's splits held still at each sense set Q at 21.57 mV, as the ramp did; in 0.5 mV steps 1.5 ns apart, each sense just above the last, Q was set at 21.96, cleared at 22.44 and set again at 23.47 mV; after a sense at -138 mV it held at 22.05 and was set at 22.59 mV (development decks on the sample's netlist) | none in the sense amplifier, whose memory moves a threshold by up to about 2.5 mV against the row's 100 mV. The bench keeps the decisive previous sense, which is the state a read meets in the macro, where the previous read's split is about 1 V and Q holds its decision; mean + 3 sigma came to 61.57 mV against the ramp's 65.21 mV at tt |
| signoff marked the energy_margin row as an error in the CI run of commit b6572b2 ("out_of_reach of energy_margin: there is no file attempt 1: ...") | its out_of_reach entries described the attempts in words, where signoff takes each entry as the path of a record file | each attempt has its record in doc/energy_attempts/, and the row lists those files |
| The first thin sense amplifier failed LVS with t, ln and lp as one net (signoff run --only drc,lvs on the blocks alone, scratch configuration) | the output NMOS row's gate, 0.18 um past its activ, met the lower input row's dummy gate, which is tied to t, 0.78 um above it | the input rows 1.07 um above the output NMOS row, Gat.b between the two gate ends |
| The thin sense amplifier's reset PMOS gates came out as a net of their own (LVS: port SAE lacks 4 sg13_lv_pmos gates) | SAE reached them on a second Metal3 line under the PMOS rows that joined the tail's line nowhere | Metal3 on both column edges joins the two SAE lines, as in the 5.20 um column |
| With the frame's bitlines moved from 0.90 to 1.20 um, the thin sense amplifier's tail stacks and the write driver's WE stacks and VDD split had no Metal2 track left between BL and VDD | a bitline at 1.20 um leaves 0.40 um to the VDD line in the middle, less than a 0.2 um line and two Mn.b spaces | the tail's SAE stacks, the WE stacks and D's two stacks moved to tracks 0.45 um in from the edges; VDD runs straight down the middle and D reaches its gate line from both ends of a poly bar |
| The thin sense amplifier tripped at -2.43 mV without mismatch at tt (sense threshold deck on the extracted sa and srl alone, 15 fF on each bitline, development run) | lp's Metal1 over ln's poly in the crossover and lp's pad beside the output NMOS put 0.042 fF more on lp than on ln (1.406 against 1.364 fF) | ln's gate line 0.10 um wider over the field between N2 and BN1: 1.392 against 1.407 fF, trip -0.27 mV at tt, -0.81 mV at ff_hot and -0.27 mV at ss_cold in the same deck (signoff sim of it, commit 3d1b771) |
| The thin column failed the kit's DRC in three places (Mn.b, `signoff run signoff/col16.toml --only drc,lvs`, commit 7c181b5) | the VDD link from the output buffer's rail to the latch's runs on Metal2 at x = 1.05 um, 0.10 um from the latch's Q and R lines at 1.35 um, which follow the sense amplifier's outputs | the assembly puts the link on a Metal2 track that neither the latch nor the output buffer uses (commit 744f481): DRC and LVS pass at commit 4df7ae8 |

## Energy per access

The target is 2.55 pJ at tt, counted whole: VDD, the charge the sequencer's CLK pins and the clock
wiring draw from the clock driver, and the extracted column. Each attempt below was run with the energy bench at tt.

| attempt | change | sequencer | clock pins | array | whole |
|---|---|---|---|---|---|
| landed design, counted whole | three Gray-code flip-flops and two clock gates on CLK; schematic column with estimated wires | 1.504 | 0.308 | 0.99 | 2.80 (sequencer alone 1.504 and 0.308, a development run of the gate-level sequencer into four line drivers) |
| 1 | two flip-flops (a two-bit Gray count) and one clock gate on CLK; the half-frame bit clocked by the count and the request registers by its fall, so no clock gate loads them | 1.267 | 0.180 | 1.156 | 2.602 |
| 2 | sense amplifier input pair 1.5u and latch 0.6u/0.3u (was 2u and 1u/0.5u), precharge 0.2u (was 0.3u), column wires trimmed (bitlines 11.6 to 8.9 fF, SAE 3.7 to 2.6 fF a column) | 1.265 | 0.180 | 1.198 | 2.644, on the extracted column: columns 0.837, decoder 0.14, line drivers 0.22 (PCH_B 0.066, WLEN 0.025, SAE 0.075, WE 0.056) |
| 3 | the sense clock gate clocked through an and2 in read frames only | 1.288 | 0.135 | | -0.017 against attempt 1's sequencer (sequencer alone); not taken, since it adds a gate between CLK and SAE for 0.6% |
| 4 | line drivers at 0.3u/0.6u and 1u/2u (were 0.5u/1u and 1.5u/3u) | 1.260 | 0.180 | 1.214 | 2.654 against 2.665; not taken: read access at ss_cold rose from 3.77 to 3.88 ns |
| 5 | the routed sequencer with fewer repair buffers: the sense enable taps y_b instead of y, WLEN keeps the access budget's 0.35 ns so that repair leaves it on its gate, and the cells are placed at 70% utilization instead of 40%, which leaves one repair buffer (on x) where design review DR-31 counted three (0.138 pJ) | 1.382 | 0.166, and 0.057 in the clock wiring | 1.233 | 2.838 on the routed sequencer with every clock line counted (clock tree 0: the flow leaves CLK unbuffered); signoff sim of the energy bench at tt, commit b4e68ba. The routed netlist of DR-31 drew 1.584 pJ in its sequencer; the synthesized netlist 1.267 pJ in the CI run, without wires |

The design measures 2.838 pJ at tt on the routed sequencer (attempt 5): the sequencer's cells
1.382 pJ, its CLK pins 0.166 pJ, the clock wiring 0.057 pJ, no clock tree, and the array with its
periphery 1.233 pJ. Before the benches took the routed netlist it measured 2.680 pJ with the
synthesized one (CI run of commit a04ec46), which has no wires and no repair buffers. What remains
is set by the architecture: the two flip-flops on CLK draw 0.33 pJ each a frame, a read empties one
bitline a column (about 17 fF, 0.39 pJ an access for 16 columns), and the bench's reads turn every Q
over (0.18 pJ). The 3 pJ row of the specification holds; the project's 2.55 pJ row is listed as out
of reach with these attempts (signoff/gombit.toml) and stays on signoff/pending.
| The line drivers' first LVS left the WE and WLEN inputs open (each an unmatched net on one gate pair) | those two inputs' Via1/Via2 stacks sit 0.6 um left of their gate pads, clear of the next row's stack, and the drawing script put the Via1 only where a stack sat on its pad | the Via1 goes with the stack wherever it sits: the row periphery (168 devices) and the line drivers (20 devices) match their schematics in the kit's LVS |
| The line drivers' first DRC flagged M3.d on the same two inputs | their Metal3 from the left edge to the moved stack was 0.5 um long, 0.10 um2 against 0.144 | the block's left edge moved 0.3 um out: every input line is at least 0.75 um long |
| The first drawn row periphery's extraction put about 11 to 17 fF of wire on each predecoded line, and WLEN to the wordline's launch took 282 ps against 217 ps on the schematic (`signoff sim` at tt of a scratch deck outside the repository: the extracted row periphery and line drivers of commit 3fd833f, row 15 selected, each wordline loaded with 16 columns' access devices and 60 um of Metal3) | the predecoded lines ran 0.41 um apart on Metal2 past the row gates and up on Metal4 from predecoders under the address buffers' bus, so each line's two neighbours made most of its load | the pl lines 0.82 um apart, the low predecoder moved next to row 0 and each line straight up on Metal4 over the bus to its own slot: 4.8 to 9.0 fF, launch 244 ps, end 270 ps (the same deck on commit fd15644) |
| After that move, LVS found the four ph lines one net in the extraction, though the kit's DRC passed | their Via2/Via3 stacks stood side by side 0.41 um apart, 0.22 um between cuts, and Magic's reading of the GDS closes gaps of that size between vias into one contact | the ph lines' stacks staggered 0.93 um in height: both blocks match their schematics again |
| Drawing the core found that the macro's schematic core (netlist/gombit_core.spice) fed the row decoder's WLEN input from the core's WLEN pin, the sequencer's output, and not from the WLEN line driver, which drove only a 3 fF estimate: `xrow A0 A1 A2 A3 wlen` names the pin, since SPICE names are not case-sensitive (the same slip as the first row of this table). Every macro figure up to commit ebb116c was taken so; the column bench and the SDC's budget (flow/gombit_ctrl.sdc, doc/cell_timing.md) had the driver in the path | a net name that differs from a port only in case | the decoder takes `wlen_line`, the driver's output, and the drawn core wires it so. With the driver in the path the access bench at ss_cold (signoff sim, schematic core with the extracted column, commit a229e95 and this change) read in 3.695 ns (3.692 before) and 2.452 ns with the one-phase wordline (2.453), CLK to WLEN fell from 0.778 to 0.686 ns (the sequencer's output now drives one driver instead of four NAND3), but the wordline's fall came 91 ps later (1.177 against 1.086 ns from the P2 edge) and the one-phase write's wordline was still at 313 mV when its window closed 1.5 ns after the P1 edge (access_wl_glitch, 100 mV; 39 mV before) |
| With the WLEN line driver in the decoder's path, the one-phase write of row 15 (frame 4 of the access bench) left its wordline at 313 mV when the window closed 1.5 ns after the P1 edge at ss_cold (access_wl_glitch 312.7 mV, limit 100 mV; signoff sim of the access bench at ss_cold, commit af504ad, schematic core with the extracted column); it crossed 0.1 V 70 ps later | the fall is four decoder stages after the sequencer and the line driver (budget below, from a scratch deck at ss_cold): the sequencer ends a one-phase window 187 ps later than a two-phase one (WLEN's half fall 748 against 561 ps after the CLK node's edge: x rising passes the NAND2 of x and wide_b before the AOI and the NOR3, where y falling passes only those two), the driver adds 155 ps, and the four stages took 454 ps to the wordline's half fall and 111 ps more to 0.1 V. The slowest were the row NAND2's 0.5u pull-up charging 4u of wordline driver gate (118 ps) and the driver's 1.5u pull-down into about 52 fF (172 ps to half, then the tail). The window closes 1.385 ns after the CLK node's edge (the clock's kit buffer takes 115 ps), and the wordline was below 0.1 V only 1.468 ns after it | the falling path widened, and each device of the launch with it so that the rise is no later: wordline driver N 2.4u, P 2.6u in two fingers (were 1.5u and 2.5u), row and high predecoder NAND2 N 0.84u, P 0.8u (0.7u, 0.5u), WLEN's NAND3 N 1.0u, P 0.8u (0.8u, 0.5u), predecoder inverter N 0.8u, P 1.3u in two fingers (0.5u, 0.8u in one). The four stages now take 367 ps to the half fall and 78 ps more to 0.1 V, the launch from WLEN to the wordline's half rise 631 against 637 ps (budget below). Access bench, signoff sim, schematic core with the extracted column, commit e038771 (the sizes of the last commit): at ss_cold access_wl_glitch 4.38 mV, the two-phase wordline's fall 1.095 against 1.177 ns after the P2 edge, its rise 1.321 against 1.328 ns after the P0 edge, read access 3.6953 against 3.6949 ns, one-phase read 2.4516 against 2.4522 ns, split at SAE 1077 mV in both; at tt glitch 6.35 mV, read access 3.2433 ns, one-phase read 1.9936 ns, wordline fall 0.675 ns; at ff_hot (commit 053dacd, the same sizes) glitch 9.53 mV, read access 3.0296 ns, one-phase read 1.7780 ns, wordline fall 0.484 ns; no wrong bit at any of the three. Energy bench at tt (signoff sim, same commit): 2.8553 against 2.8409 pJ an access (commit af504ad), the array's share 1.2600 against 1.2457 pJ, 14 fJ more, from the wider gates on the WLEN line (4 NAND3 inputs) and the predecoded lines (4 row gates each) that switch in every access. Not met: the read access at ss_cold is 0.4 ps slower, with SAE's time (366.0 ps after the P2 edge) and the split at SAE unchanged; the wordline's rise does not set it (the run with the extracted decoder below, whose wordline rises 36 ps later, reads in 3.6949 ns), and the cause was not traced; and the energy rose by 14 fJ, not a few: the NAND3 with 0.5u pull-ups, the larger of the WLEN line's two added loads, ended the wordline 13 to 29 ps later in the scratch deck and left the drawn decoder's one-phase wordline at 232 mV at the window's end. The row periphery is redrawn at these sizes: 11.75 um wide (10.95 before), the NAND3's stack as wide as the WLEN pad beside it allows, with its drain contacts set in from that side; the kit's DRC is clean and LVS matches for the row periphery and the line drivers (`signoff run` of a scratch analog configuration, groups drc and lvs). With its extraction in place of the schematic decoder (`signoff sim` of the access bench at ss_cold on a scratch copy of the macro's configuration that lists rowdec as a drawn cell, commit 053dacd): access_wl_glitch 27.5 mV, read access 3.6949 ns, one-phase read 2.4518 ns, no wrong bit, the wordline's rise 1.357 ns and its fall 1.121 ns after their edges; the pl lines carry 5 to 9 fF of wire. The drawn core, whose WLEN line runs over the array to the decoder, was not simulated |

### The wordline's fall at ss_cold

Times in ps, from a scratch deck outside the repository run by hand at ss_cold: the routed sequencer
and the WLEN line driver into the schematic decoder and 16 column loads (each column's precharge,
write driver and sense amplifier, one cell on row 15, and the extracted column's wire capacitance on
each line, as the model bench's periphery block has them), the access bench's pins and clock, row 15
read with the two-phase wordline and then written with the one-phase one. Each step runs from the
half swing of the node before it; the first from the half rise of the CLK node, whose kit buffer
takes 115 ps after the edge the window counts from. Before: the sizes of commit af504ad; after: those
of commit e038771.

| step | one-phase write, before | after | two-phase read, before | after |
|---|---|---|---|---|
| CLK to WLEN's fall (sequencer) | 748 | 749 | 561 | 568 |
| WLEN line driver, first stage | 82 | 81 | 78 | 78 |
| WLEN line driver, output | 74 | 79 | 68 | 73 |
| NAND3 rise | 78 | 71 | 78 | 75 |
| predecoder inverter fall (pl3) | 87 | 78 | 89 | 77 |
| row NAND2 rise | 118 | 94 | 129 | 104 |
| wordline driver fall, to half | 172 | 123 | 171 | 127 |
| wordline from half to 0.1 V | 111 | 78 | 106 | 71 |
| CLK to the wordline below 0.1 V (the window closes at 1385) | 1468 | 1355 | 1280 | 1172 |

The launch of the same two-phase read, before and after: CLK to WLEN's rise 689 and 689, the line
driver 229 and 236, NAND3 fall 64 and 70, inverter rise 92 and 82, row NAND2 fall 93 and 90,
wordline driver rise to half 158 and 154; CLK to the wordline's half rise 1327 and 1321.
| The first whole core's LVS (a scratch configuration of kind analog, the core from the thin column of a development commit) ran Magic for 19 minutes without end | that column's blocks, before their last DRC fixes, left shapes of two nets touching at the column's edges where two columns abut; Magic's extraction gave those pairs an infinite coupling capacitance, and its SPICE writer looped on the number (a stack trace of the running process showed it in the routine that prints a value). The kit's DRC on the whole core would have found the touching shapes in 10 s | the core is checked by DRC before LVS while drawing; on the final blocks the core passes DRC and its extraction has no infinite value, and LVS of about 2,600 devices takes 16 s |
| The core's script first put every label of a block 11 um from its place: the column's D label of its write driver landed at y 4.1 instead of -6.97, and LVS reported each D port open | the label's position was turned by the instance's transformation as a vector, which takes no displacement | the label is transformed as a text, with its displacement |
| On the drawn core's flat extraction the gate-level decks of signoff/gombit.toml slowed about tenfold: the access bench at tt ran out of its 30 minutes (398 s on the schematic core with the extracted column in the CI run of b6572b2) and the core bench ran out of 15 minutes in its operating point. A development copy of the access deck cut to 2 ns took 18,305 Newton iterations over 617 time points under KLU (the same deck of commit b6572b2: 235 over 83) | not the thin column: the same deck with the schematic core and the thin column's extraction ran at the old speed (63 ns in 4.5 minutes). With KLU, the flat netlist of about 2,600 devices and 8,500 capacitors in Magic's line order needed about 25 iterations a time point, and the same netlist with its lines sorted by column failed its transient operating point outright (timestep too small at a data pin): KLU's dependence on line order, as in design review DR-31 | the routed sequencer's decks (access, energy, standby and the model's whole read) set Sparse 1.3 after signoff's options, at the same tolerances: the cut access deck then ran its transient at about 7 ns a minute against KLU's 1 to 2, and `signoff sim` of the access bench took 546 s at tt and 515 s at ss_cold with the core's extraction (commit cc7937c; 3.232 and 3.683 ns, every access row met). The co-simulated decks keep KLU, under which the function bench at tt took 13 min 41 s on the extracted core (825 s before), and the model's periphery run, whose column loads are schematic, keeps KLU too |
| In signoff/core.toml (kind analog, which extracts the kit's cells too) the core bench with the routed sequencer stopped in its transient operating point, "timestep too small" at an inner node of a kit cell (xctrl.xn07.net2), and the old access deck with the kit cells extracted took 5,900 iterations in its operating point against 203 | the extracted kit cells in the routed netlist under the transient operating point | the core bench takes the synthesized sequencer without wires and ngspice's own operating point, as the column bench of signoff/col16.toml does: 120 s a corner, split 684.6 mV at ss_cold |
| The sense offset bench at ss_cold on the thin column gave no figure for three of its 30 samples: before a trial sense the split stood 0.052 mV from the trial's value, where the bisection asks 0.05 (`signoff sim` of the sa bench at ss_cold, commit cc7937c) | a move of up to 276 mV through the bench's 1 kohm sources into the thin column's larger bitlines (about 18 against 15 fF) had 0.45 ns to settle before the trial's clock | the trial sense comes 1.75 ns after the decisive one instead of 1.5, which gives the move 0.7 ns; the check's 0.05 mV stays |
| With the longer trial, one of the 30 offset samples at ff_hot (sample 15) stopped on "timestep too small" (1.25e-22 s at 91.7 ns, node vdd) in the last trial, a decision 0.5 mV from its threshold (`signoff sim` of the sa bench at ff_hot, commit 3361de3) | the transient's largest step of 0.1 ns let the integrator run into the near-metastable decision with a step it could not shrink out of | the largest step is 0.05 ns: the same sample then gave 17.80 mV in 21 s against 20 s (a development rerun of its deck) |
| The CI run of commit 4fbfcf9 missed model_split_1ph at ss_cold: the model's one-phase split at SAE was 27.73% over the transistor read's (577.0 against 451.7 mV; limit 15%) | the model took its wordline and SAE times from a periphery run on the schematic decoder and line drivers with 16 column loads, while the transistor read ran on the drawn core's extraction, whose wordline rose 40 ps later and whose SAE fired 30 ps sooner at ss_cold (1.329 against 1.289 ns from the P0 edge; 0.355 against 0.385 ns from the P1 edge), 70 ps less time for the one-phase split. With the periphery run on the drawn core, sf_cold then came to 15.62% (793.6 against 940.5 mV): the one-phase read senses 0.50 ns after its wordline there, between the split table's points at 0.3 and 0.8 ns, and the line between them falls short of the saturating split | the periphery run simulates the drawn core's extraction where the run's netlist holds it, and the split table takes its points at 0.08, 0.15, 0.3, 0.5 and 0.8 ns (2.0 ns before, past the two-phase read's sense, where the split is within 2% of its 0.8 ns value): model_split_1ph 0.44 / 6.27 / 0.09 / 1.25 / 0.96% at tt / ss_cold / ff_hot / sf_cold / fs_hot, every model row met (`signoff sim` of the model bench, commit 4fbfcf9 with this change) |

## Rows that moved by more than 5% on the drawn core

Figures of the CI runs of commit b6572b2 (5.20 um column, schematic decoder and line drivers, the
decoder fed from the WLEN pin) and of the drawn core (the CI runs of commits 4fbfcf9 and faccbe3,
which differ only in the model's rows), worst corner or the corner named. None is a failure: each
row holds, and this says why it moved.

| row | before | drawn core | why |
|---|---|---|---|
| column_split, ss_cold / sf_cold / fs_hot | 532.9 / 979.8 / 1022 mV | 460.4 / 918.7 / 968.7 mV | the thin column's bitlines carry about 20% more capacitance (18.2 against 14.9 fF with junctions and gates), so the same cell current splits them less by SAE |
| sense_offset, mean + 3 sigma | 61.6 to 77.6 mV | 39.5 to 57.1 mV | the thin sense amplifier's systematic trip is 0.27 to 0.80 mV against 0.81 to 2.97 mV, and its input pair is drawn as four 0.75 um fingers a side with dummies |
| sense_systematic | 0.81 to 2.97 mV | 0.27 to 0.80 mV | as above: the crossover's balance on the thin pitch (doc/periphery_budget.md) |
| access_wl_glitch | 8.1 to 38.6 mV (38.6 at ss_cold) | 12.7 to 22.7 mV (13.0 at ss_cold) | at ss_cold the wider decoder gates end the wordline's fall sooner; elsewhere the extracted decoder's wordlines and the thin array couple more into a row outside its window (all under 23 mV against 100) |
| access_we_glitch | 13.5 to 18.6 mV | 15.5 to 23.6 mV | the WE line now runs on the extracted core's wiring, across the thin columns |
| standby at ff_hot | 1.405 uA | 1.480 uA (+5.3%) | the decoder's wider gates (wordline drivers 2.4/2.6 um against 1.5/2.5 um, 16 of them) and the drawn row periphery leak more |
| latchup_distance | 3.19 um | 9.955 um | ties sit in tie rows at the array's edges instead of in every cell (design review DR-35); LU.b allows 20 um |
| model_pw_q, model_pw_q_1ph, model_split_1ph | under 1% (split 13.5% at sf_cold) | see the README | the model's blocks now take the drawn core's periphery and the split table's 0.5 ns point (the row above the table) |
