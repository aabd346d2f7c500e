# Energy per access, attempt 1: Two flip-flops and one clock gate on CLK

The phase code went from three Gray-code flip-flops and two clock gates on CLK to a two-bit Gray
count and one clock gate. The half-frame bit is clocked by the count, and the request registers by
its fall, so no clock gate loads them.

| part | before | after |
|---|---|---|
| sequencer | 1.504 pJ | 1.267 pJ |
| CLK pins | 0.308 pJ | 0.180 pJ |
| array and periphery | 0.99 pJ | 1.156 pJ |
| whole | 2.80 pJ | 2.602 pJ |

Energy bench at tt, gate-level synthesized sequencer, schematic column with estimated wires. Taken
into the design; the row still missed 2.55 pJ.
