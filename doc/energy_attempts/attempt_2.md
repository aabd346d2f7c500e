# Energy per access, attempt 2: Smaller sense amplifier, precharge and column wires

The sense amplifier's input pair went from 2u to 1.5u and its latch from 1u/0.5u to 0.6u/0.3u, the
precharge devices from 0.3u to 0.2u, and the column's wires were trimmed (bitlines 11.6 to 8.9 fF,
SAE 3.7 to 2.6 fF a column).

Energy bench at tt on the extracted column: 2.644 pJ whole (sequencer 1.265, CLK pins 0.180, array
1.198 pJ; columns 0.837, decoder 0.14, line drivers 0.22 pJ). Taken into the design. The wider
wordline driver and the second SAE driver that the reads at ss_cold need later brought the design
to 2.680 pJ (CI run of commit a04ec46).
