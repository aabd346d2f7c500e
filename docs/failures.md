# Design failures

Each entry is a failure met while the macro was built, with its cause and the fix that went in.

| what failed | cause | fix |
|---|---|---|
| Every read of the first core transient returned 0, and the decoder never selected a row | SPICE names are not case-sensitive: the internal nets `a0` and `sae` in rowdec and gombit_core were the same nodes as the ports `A0` and `SAE`, which shorted each address buffer and line driver input to its output | internal nets renamed (`at0`/`af0`, `sae_line`, `pchb_line`, `wlen_line`, `we_line`) |
| A scratch core bench drew about 2 mA of static current (27 pJ per access) | the kit's cells list their output first (`sg13g2_buf_2 X A VDD VSS`, `sg13g2_inv_1 Y A VDD VSS`); the bench wired input and output the other way round | the deck writer follows the kit's port order |
| The operating point of the 256-cell array failed ("timestep too small" on the first time point) | 256 bistable cells and 16 SR latches give the solver no preferred state | every macro deck starts cells and latches from `.ic` |
| A 60 ns core transient took 5 minutes | a 10 ps print step also capped the time step at 10 ps for 1,900 PSP devices | the macro decks use a 0.1 to 0.5 ns print step and let the truncation error set the step |
