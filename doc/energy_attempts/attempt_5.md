# Energy per access, attempt 5: Routed sequencer with fewer repair buffers

The gate-level benches took the flow's routed sequencer. The sense enable taps y_b instead of y,
WLEN keeps the access budget's 0.35 ns so that repair leaves it on its gate, and the cells are
placed at 70% utilization instead of 40%, which leaves one repair buffer (on x) where the first
routed netlist had three (0.138 pJ).

Energy bench at tt (signoff sim, commit b4e68ba): 2.838 pJ whole, with every clock line counted:
sequencer 1.382, clock tree 0 (the flow leaves CLK unbuffered), CLK pins 0.166, clock wiring 0.057,
array 1.233 pJ. The first routed netlist drew 1.584 pJ in its sequencer. With the redrawn sense
path's taller column the design draws 2.851 pJ (CI run of commit b6572b2). The specification's
3 pJ row holds; the project's 2.55 pJ row stays unmet.
