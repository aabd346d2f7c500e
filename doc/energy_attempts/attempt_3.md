# Energy per access, attempt 3: Sense clock gate clocked in read frames only

The sense clock gate was clocked through an and2 in read frames only. The sequencer alone drew
0.017 pJ less an access than attempt 1's (1.288 pJ in its cells, 0.135 pJ in its CLK pins, a
development run of the gate-level sequencer into its line drivers at tt). Not taken: it puts a gate
between CLK and SAE, which is read access, for 0.6% of the energy.
