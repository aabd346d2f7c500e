# Energy per access, attempt 4: Smaller line drivers

The line drivers went to 0.3u/0.6u and 1u/2u (from 0.5u/1u and 1.5u/3u). Energy bench at tt:
2.654 pJ against 2.665 pJ (sequencer 1.260, CLK pins 0.180, array 1.214 pJ). Not taken: the read
access at ss_cold rose from 3.77 to 3.88 ns, against the 4.0 ns row.
