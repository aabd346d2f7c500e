Design review
=============

The plan was reviewed before any circuit existed (DR-1 to DR-12), a second reading of the plan
against the specification added R2-1 and R2-2, and the first landing was reviewed by its netlists,
decks and short simulations of one column or one block (DR-13 to DR-23), and the landing of the
drawn column, the timed model and the flow by the same means (DR-24 to DR-36), and the plan of the drawn macro by one reader who built the column's GDS and synthesized the sequencer (DR-37 to DR-41). Each finding below names the bench, test or run that covers it, and
its status is the state of the project in this commit.
"Later work" means the part that would show it is not built yet, and it stands on the pending list
(signoff/pending).

.. list-table::
   :header-rows: 1
   :widths: 6 26 7 26 25 10

   * - id
     - failing case
     - severity
     - fix
     - covered by
     - status
   * - DR-1
     - Request registers loaded at the P0 edge glitch WE, WLEN and PCH_B in a read after a write
     - high
     - CEN, WEN and WLW are registered at the P7 edge; PCH_B is released in P7 only with a request
     - access bench on the gate-level sequencer: write-read with D opposite, write-idle with A and D
       moving, read-write, WLW 1, 3 and 0 (row access_data)
     - built
   * - DR-2
     - Energy per access over 3 pJ with a reset synchronizer and clock buffers on the free clock
     - high
     - no synchronizer and no clock buffer; since DR-16 two flip-flops and one clock gate on the free
       clock (see DR-16)
     - energy bench prints e_seq_pj, e_clock_pins_pj and e_array_pj apart
     - built
   * - DR-3
     - Sequencer steps budgeted shorter than one kit flip-flop
     - high
     - SAE from CLK through one clock gate; every step budgeted from the slow Liberty
     - access bench prints t_clk_wlen_ns, t_clk_wl_ns, t_clk_sae_ns and t_clk_wl_fall_ns; the flow's
       slack rows (flow_setup_slow and the others) at the slow and fast Liberty with a 5% derate
     - built; the access bench runs the routed netlist, its operating point reached from the reset
       state by a transient (doc/failures.md)
   * - DR-4
     - Slow and hot (ss, 1.08 V, 85 C) is in no corner
     - medium
     - crossings outside CI
     - ``make crossings``, its record in doc/crossings.md
     - run, see doc/crossings.md
   * - DR-5
     - Back-to-back accesses could not meet the input window
     - high
     - A and D stable from before the P7 edge to the end of the window, free in P(w+1) to P6
     - every macro bench moves A and D in P4; the logic bench breaks the window and counts a
       failure unless the model shows X (row logic_bench)
     - built
   * - DR-6
     - Critical-pulse bisection passes silently at the top of its range
     - high
     - q high and qb low checked before the pulse; the bracket must hold low and flip high; a flip
       is judged from the settled state
     - tests/test_dnm.py (known answer, reversed sign, never flips, already low, undecided)
     - built
   * - DR-7
     - Standby and energy start from undefined latches
     - high
     - cells and latches start from .ic; a read and (standby) an idle frame come before the window
     - standby and energy print their figure only when every node is found near a rail
     - built
   * - DR-8
     - func may exceed the 30-minute time-out
     - medium
     - one access timed first; minutes set from it; droop, energy and standby from .ic
     - bench times in the README
     - built
   * - DR-9
     - The model had no source for the sequencer's delay
     - medium
     - gate-level sequencer bench inside the model's command
     - model_agreement and model_read_access at every corner; the model bench prints t_wl_rise_ns,
       t_wl_fall_ns, t_sae_ns, t_pch_ns and t_we_ns
     - built
   * - DR-10
     - Cell sizing against pulse and write targets
     - medium
     - pull-up at minimum, access 0.3 um, pull-down 0.5 um
     - snm, dnm and wm at every corner; the cell sizing sweep (``make sizing``, doc/sizing.md)
     - run: the write margin binds, read SNM and the pulse do not; the cell stays, 0.4 mV under the
       250 mV write aim
   * - DR-11
     - WLW=3 left precharge exactly its sizing window
     - medium
     - precharge restores a full-swing line within two phases at ss_cold
     - access bench reads and writes at WLW 1 and 3 (row access_data)
     - built
   * - DR-12
     - Synthesis undoes a hazard-free decode
     - high
     - WLEN, WE and PCH_B decoded by kit cells instantiated in the RTL with keep attributes, one input
       of one gate changing at each edge
     - access bench prints wl_excursion_mv and we_excursion_mv (rows access_wl_glitch,
       access_we_glitch)
     - built
   * - R2-1
     - Checkerboard data cannot show that the decoder selects 16 separate rows
     - high
     - droop presets every row to its own word and reads all 16 back; func counts wordlines that rise
       outside their own accesses
     - droop.bit_errors; func.wrong_rows (row func_decode)
     - built
   * - R2-2
     - The energy budget has no room for the clock buffers that the routed netlist adds
     - medium
     - clock buffers and clock wiring get their own line in the energy split once the flow exists;
       the flow's tree buffers on CLK are removed after the tree is built, so the tree line is empty
     - energy bench on the routed netlist
     - built; the flow leaves no clock tree on CLK, and the energy bench on the routed netlist prints
       e_clock_tree_pj and e_clock_wire_pj: 2.838 pJ with 0.057 pJ of clock wiring at tt
       (commit b4e68ba)
   * - DR-13
     - A clock stopped after a P7 edge with a request latched leaves the bitlines floating, and the
       next access overwrites the cell
     - high
     - the README's pins table allows CLK to stop only after a P7 edge that sampled CEN low. A
       release at P0 was not cheap: with the phase code of DR-16 the half bit moves one clock-to-Q
       after x, and a P0 release would turn precharge on for that time at the sense edge of a
       three-phase read; precharge is released in P7 once the request has loaded
     - clockstop bench: 2 us stop at ff_hot after an idle P7 edge, then every row read back (row
       clock_stop_hold)
     - built
   * - DR-14
     - The standby figure was taken with the bitlines floating
     - high
     - standby ends with an idle frame; BL and BLB of every column join the rail check
     - standby bench (rail_nodes counts 576 nodes)
     - built
   * - DR-15
     - The sense amplifier's offset is about four times its sizing note, and the SR latch adds
       hysteresis
     - high
     - latch pairs at L = 0.3 um, outputs buffered by equal low-threshold inverters into a NOR SR
       latch; the sizing note states the measured offset
     - sa bench, 30 seeds at every corner, both step directions (row sense_offset); the access
       bench prints split_wlw1_mv and split_wlw2_mv
     - built
   * - DR-16
     - The sequencer's clock-pin charge was not counted in the energy
     - high
     - the energy bench counts the CLK pins' charge as its own line; the sequencer was rebuilt with
       two flip-flops and one clock gate on the free clock (a two-bit Gray count and a half-frame
       bit clocked by it), request registers loaded by the half bit's fall
     - energy bench (e_clock_pins_pj); attempts and splits in doc/failures.md
     - built
   * - DR-17
     - The bitline wire load is underestimated
     - medium
     - the drawn column's extraction replaces every estimate in the column
     - energy and the one-phase access on the extracted column
     - built
   * - DR-18
     - Probes into the column break once it is drawn
     - high
     - the deck writer names the extracted nets (xcell5_q); the nets it probes carry labels
     - every .ic is checked at time 0 (ic_nodes) and every rail check counts its nodes (rail_nodes);
       a missing node withholds the bench's figure
     - built
   * - DR-19
     - The co-simulated sequencer's decode delay is a tt figure at every corner
     - medium
     - the fixed XSPICE delay was replaced by five kit buf_1 cells, whose delay follows the corner as
       the gate-level path does: within 7% of the gate-level CLK to WLEN at every corner (development
       runs of the sequencer alone into four line drivers)
     - func prints t_clk_wlen_ns of the co-simulated view beside the access bench's gate-level
       figure at each corner (README)
     - built
   * - DR-20
     - CI takes 36 minutes, and its CPU time would not fit a smaller machine
     - high
     - energy and standby start from .ic; the droop and clock-stop benches judge every cell node
       after their event instead of reading 16 rows back; the function bench runs as two halves
       (func, func_inverse); the offset bench finds its thresholds by bisection; the configurations
       sign off side by side. A function-bench frame was measured with ngspice's rusage: 19.0 s
       alone, 91% of it loading the PSP devices
     - the README records each bench's time, CI's wall time, the summed CPU time and the frame's
       rusage
     - built; both aims missed: the CI run of commit b6572b2 took 42 min 2 s and 4.5 CPU-hours
       (16,306 s), the function bench's two halves 7,985 s of it; two cores would need at least
       136 minutes, more than CI's 120
   * - DR-21
     - Bench time-outs at 1.8 times the unloaded run fail CI on a busy machine
     - medium
     - every bench's time-out is at least three times its unloaded run
     - the README's bench table gives each bench's time in the CI run; each half of the function
       bench, the longest, took 687 s alone at tt against its 45 minutes
     - built
   * - DR-22
     - The README's read SNM figures were mean plus 3 sigma, not the judged mean minus 3 sigma
     - medium
     - scripts/results_table.py types the README's results table out of signoff's values.csv,
       taking the judged side of each 3-sigma pair
     - tests/test_results_table.py; CI prints the table after each configuration
     - built
   * - DR-23
     - Sense enable fires before the far wordline is down
     - low
     - none to the circuit; the datasheet gives both times at each corner and the model carries both
     - the access bench prints t_clk_sae_ns and t_clk_wl_fall_ns; the datasheet's timing table gives
       both at each corner
     - built
   * - DR-24
     - The drawn sense amplifier has a systematic offset that its schematic does not
     - high
     - the latch's cross-coupling lines cross over in the middle, each on both tracks, with lp's poly
       balancing ln's poly in the crossing; SAE reaches the reset bar without poly through the latch
     - sa bench on the drawn column through its own BL and BLB ports: sense_systematic without
       mismatch and sense_offset with 30 seeds, at every corner
     - built; 0.8 to 3.0 mV without mismatch and 52.5 to 77.6 mV as mean + 3 sigma (CI run of
       commit b6572b2)
   * - DR-25
     - BL and BLB are not symmetric into the sense amplifier, and a D edge kicks the floating
       bitlines
     - high
     - WE device on the bitline side of both write stacks, data gates inside the bitlines; an end
       row gives BL and BLB the same end contacts; D held through the CLK-high half of P(w)
     - access bench moves D at the falling CLK edge in P1 of a one-phase read (row access_data)
     - built
   * - DR-26
     - The model's 10% agreement on the whole read cannot catch a missing block: at tt 2.5 ns of the
       3.223 ns read are clock phases that model and transistors share, so the model with its sense
       delays at zero (6.25%) or its output delay at zero (9.0%) still passes
     - high
     - rows on the time from the CLK edge that ends the wordline window to Q, for the two-phase and
       the one-phase read, each within 10%; the model bench's transistor run reads row 14 with the
       one-phase wordline after the far row's two-phase read
     - rows model_pw_q and model_pw_q_1ph at every corner; tests/test_model_sv.py times both reads
       against a worked answer
     - built; at most 0.98% and 0.95% over the five corners (CI run of commit b6572b2)
   * - DR-27
     - The model's I x t / C split disagrees with the column: 311 against 162 mV at 80 ps at tt, and
       about 890 against 583 mV at the one-phase sense at ss_cold
     - high
     - the split follows the column's measured (time, split) pairs at five SAE delays
     - row model_split_1ph (15%) at every corner; tests of split_table and split_at in
       tests/test_model.py, and of the model's interpolation in tests/test_model_sv.py
     - built; 0.2 to 13.5% over the five corners, the most at sf_cold (CI run of commit b6572b2),
       where I x t / C gives 1,080 mV against the transistors' 1,026 mV and the table 888 mV
   * - DR-28
     - The model bench's column runs take the wordline down before its rise ends for SAE delays of
       0.08 and 0.15 ns, and the runner ignores ngspice's "non-increasing PWL time points"
     - medium
     - the wordline stays up through the sense and falls t_wl_fall - t_sae after SAE, as in the
       macro; PWL times are checked and the warning fails the run
     - tests/test_model.py (column stimulus, a too-slow wordline edge fails, the warning's text)
     - built; at tt the column gives 491 mV at 150 ps where the collapsing wordline gave 341 mV
   * - DR-29
     - The model's margins have no effect: 1000 uA for 2.9 ns and 37 uA for 1 us leave the cell as
       it was, and 1 mV of read SNM or write margin reads and writes perfectly
     - medium
     - the critical pulse acts by charge and width from the cell's critical pulse at 0.5, 3 and
       20 ns; reads and writes go X below the specification's 30 mV and 200 mV
     - tests/test_model_sv.py (pulses at five widths on both sides of the critical charge, read SNM
       of 29 and 31 mV, write margin of 199 and 201 mV)
     - built
   * - DR-30
     - Missing model parameters fall back to stale defaults; a misspelt +t_sae=0.6 changes nothing;
       the phase and the offset are typed in
     - medium
     - every parameter is required and printed back, and the model bench compares the printed
       values with those it passed; phase_ns and offset_mv are parameters, the offset from the
       sense amplifier bench's figure at the corner
     - tests/test_model_sv.py (a missing and a misspelt parameter fail) and tests/test_model.py
       (the comparison fails on a stale, missing or extra value)
     - built; the offset is the sense amplifier bench's figure on the drawn column (signoff sim of
       the sa bench's bisection at commit 7bd042f), typed into the model bench, since the bench does
       not rerun its 30 mismatch samples
   * - DR-31
     - The routed sequencer's failed operating point at ss_cold was blamed on the routed netlist; it
       is KLU's dependence on the order of the netlist's lines
     - high
     - the gate-level decks skip Newton, gmin and source stepping and take ngspice's transient
       operating point from the reset state (RST_N low, the flip-flops started at their reset values
       by .ic); the sense enable taps y_b, WLEN keeps its gate, and the sequencer is placed at 70%
       utilization, which leaves one repair buffer where there were three
     - development runs of a shuffled routed netlist at ss_cold under KLU (scripts/shuffle_netlist.py,
       seeds 1 to 3 on the access deck and 1 to 10 on the sequencer alone, doc/failures.md); the
       access, energy, standby and model benches on the routed netlist at every corner in CI
     - built
   * - DR-32
     - The flow can route a stale synthesized netlist
     - medium
     - flow/run.sh synthesizes the RTL in the same run before it places and routes
     - the flow bench, which runs flow/run.sh whole
     - built
   * - DR-33
     - The sense gate is sg13g2_lgcp_1, which the kit marks dont_use, with no reason given
     - low
     - the RTL states the reason beside the instance; `make cell-timing` compares a transistor run of
       the cell with its Liberty at the slow and fast corners
     - doc/cell_timing.md: CLK to GCLK within 1 ps at slow and 2 to 3 ps faster at fast; the rising
       GATE setup in the Liberty is 32 ps (slow) and 12 ps (fast) shorter than a transistor
       criterion, which the flow's 0.100 ns slack on that path covers
     - built
   * - DR-34
     - The documents contradicted their own labels: tables said schematic where the extracted column
       ran, an unmet row was shown unmarked, plots named a machine path and a date, the area counted
       bounding boxes, and `make sim` ran the whole flow before any bench
     - medium
     - the results tables carry a verdict column and name the extracted column where a bench
       simulates it; plots name the commit of their run; the datasheet's area counts column frames;
       the datasheet says why two benches give different CLK to SAE steps; `make sim` builds only
       what its bench reads
     - tests/test_results_table.py; the README and the datasheet typed out from one CI run
     - built
   * - DR-35
     - The bitcell is 5.20 by 1.18 um, twice the kit's and 1.6 times what logic rules allow
     - medium
     - a thin cell with the same devices under the kit's logic rules, 3.60 by 1.10 um (3.96 um2),
       and the column and the core redrawn at its pitch
     - signoff/col16.toml and signoff/core.toml (DRC and LVS of the column and the core);
       scripts/area.py on the core's GDS (the README's area table)
     - built
   * - DR-36
     - A read swings its bitline fully (1.19 V at tt even with the one-phase wordline), 27% of the
       array's energy
     - low
     - none in the phase-timed modes; the replica-bitline self-timed mode takes it
     - the energy bench's split
     - open: the self-timed mode is later work
   * - DR-37
     - Taking col16 out of signoff/gombit.toml stops the dnm, model and offset rows
     - high
     - col16 stays a drawn cell there, the thin column that the core places, beside the drawn core
     - the dnm, sa and model rows at every corner in the CI run
     - built
   * - DR-38
     - The Sparse solver would double every macro bench
     - medium
     - the operating point defined at its source (reset held, flip-flops started); KLU kept for the
       co-simulated decks. On the drawn core's flat extraction KLU took about 25 Newton iterations a
       time point in the routed sequencer's decks, and failed the operating point in another line
       order, so those four decks alone set Sparse (Design failures)
     - the gate-level benches at every corner in the CI run; tests/test_make_decks.py (which decks
       set Sparse and start the flip-flops)
     - built
   * - DR-39
     - The drawn macro adds CI time with no budget
     - medium
     - the droop and clock-stop benches judge the cell nodes; the macro decks' node checks are
       loops; the core's own row is a two-frame read
     - the README's CI wall and CPU time
     - open: the CI run of commit faccbe3 took 50 min 18 s and 19,363 CPU-seconds, over the plan's 35
       minutes and 14,900 CPU-seconds (the README's bench run times)
   * - DR-40
     - The periphery does not fit the thin pitch as drawn, and the area budget rests on it
     - medium
     - the column's periphery budgeted row by row and folded within the pitch (27.17 um under the
       array, under 30 um); the core's area measured from its GDS
     - doc/periphery_budget.md; the README's area table
     - built for the core; the sequencer's placed block is later work
   * - DR-41
     - The sequencer's bench view cannot be the LVS schematic of the macro
     - medium
     - a plain kit-cell netlist of the sequencer in the macro's schematic
     - the macro configuration's LVS
     - open: the whole macro with its sequencer is later work
