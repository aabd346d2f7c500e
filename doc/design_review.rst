# Design review

The plan was reviewed before any circuit existed, and a second reading of the plan against the
specification added two cases (R2-1, R2-2). Each finding below is covered by a bench, a test or a
run, and its status is the state of the project in this commit. "Later work" means the part that
would show it is not built yet, and the case stands on the pending list.

| id | failing case | severity | fix | covered by | status |
|---|---|---|---|---|---|
| DR-1 | Request registers loaded at the P0 edge glitch WE, WLEN and PCH_B in a read after a write | high | CEN, WEN and WLW registered at the P7 edge through a clock gate that opens every frame; PCH_B released in P7 only with a request | access bench on the gate-level sequencer: write-read with D opposite, write-idle with A and D moving, read-write, WLW 1, 3 and 0 (access.bit_errors, row access_data) | built, see the results table in the README |
| DR-2 | Energy per access over 3 pJ with a reset synchronizer and clock buffers on the free clock | high | three Gray-code flip-flops on the free clock, no synchronizer, no clock buffer, two clock gates | energy bench prints e_seq_pj and e_array_pj apart | built, see the results table |
| DR-3 | Sequencer steps budgeted shorter than one kit flip-flop | high | SAE from CLK through one clock gate; every step budgeted from the slow Liberty | access bench prints t_clk_wlen_ns, t_clk_sae_ns and t_clk_wl_ns | built for the Yosys netlist; the routed netlist with clock buffers is later work |
| DR-4 | Slow and hot (ss, 1.08 V, 85 C) is in no corner | medium | crossings outside CI | crossings make target | later work, on the pending list |
| DR-5 | Back-to-back accesses could not meet the input window | high | A and D stable from before the P7 edge to the end of the window, free in P(w+1) to P6 | every macro bench moves A and D in P4 only; the model's X on a broken window is later work | benches built; model later work |
| DR-6 | Critical-pulse bisection passes silently at the top of its range | high | q high and qb low checked before the pulse; bracket must hold low and flip high; flip judged from the settled state | tests/test_dnm.py (known answer, reversed sign, never flips, already low, undecided) | built |
| DR-7 | Standby and energy start from undefined latches | high | every row written and a read last before the window | standby and energy print their figure only with undefined_nodes = 0 | built |
| DR-8 | func may exceed the 30-minute time-out | medium | one access timed first; minutes set from it; droop from .ic | bench times in the README | built |
| DR-9 | The model had no source for the sequencer's delay | medium | gate-level sequencer bench inside the model's command | model_agreement | later work (the model), on the pending list |
| DR-10 | Cell sizing against pulse and write targets | medium | pull-up at minimum, access 0.3 um, pull-down 0.5 um | snm, dnm and wm at every corner; the joint sweep at fs_hot and sf_cold is later work | first cut measured; sweep later work |
| DR-11 | WLW=3 left precharge exactly its sizing window | medium | precharge restores a full-swing line within two phases at ss_cold | access bench reads and writes at WLW 1 and 3 | built |
| DR-12 | Synthesis undoes a hazard-free decode | high | WLEN and WE decoded by kit cells instantiated in the RTL with keep attributes, one input of one gate changing at each edge | access bench prints wl_excursion_mv and we_excursion_mv (rows access_wl_glitch, access_we_glitch) | built |
| R2-1 | Checkerboard data cannot show that the decoder selects 16 separate rows: with A3 wired to A2, aliased addresses hold the same checkerboard word | high | droop presets every row to its own word (its address and the complement) and reads all 16 back; func counts wordlines that rise outside their own accesses | droop.bit_errors; func.wrong_rows (row func_decode). A copy of the project with A3's address buffer on pin A2 gave droop.bit_errors = 36 and wrong_rows = 8 at tt (one development run of `signoff sim`; it is not a planted fault of CI) | built |
| R2-2 | The energy budget has no room for the clock buffers that the routed netlist adds | medium | clock buffers and clock wiring get their own line in the budget once the flow exists | energy bench on the routed netlist | later work (the flow), on the pending list |
