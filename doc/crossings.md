# Crossings

Typed out by scripts/crossings.py (`make crossings`) from signoff's spec/table.md of each run; the
runs are `signoff sim` of each block's shortest bench at the corner named, with --at moving its
temperature or supply. Figures are worst cases over the run's samples, on the netlists each bench
uses (the extracted column where it is drawn).

| block | crossing | row | figure (limit) | unit | status |
|---|---|---|---|---|---|
| bitcell, read | ss, 85 C, 1.08 V | read_snm | 193.9 (at least 30) | mV | met on the schematic |
| bitcell, read | ff, 85 C, 1.08 V | read_snm | 163.99 (at least 30) | mV | met on the schematic |
| bitcell, read | ff, -40 C, 1.32 V | read_snm | 231.04 (at least 30) | mV | met on the schematic |
| bitcell, write | ss, 85 C, 1.08 V | write_margin | 333.6 (at least 200) | mV | met on the schematic (stretch) |
| bitcell, write | ff, 85 C, 1.08 V | write_margin | 363.64 (at least 200) | mV | met on the schematic (stretch) |
| bitcell, write | ff, -40 C, 1.32 V | write_margin | 445.64 (at least 200) | mV | met on the schematic (stretch) |
| column, critical pulse | ss, 85 C, 1.08 V | dnm_pulse | 20.068 (at least 8) | uA | met on the schematic |
| column, critical pulse | ff, 85 C, 1.08 V | dnm_pulse | 33.74 (at least 8) | uA | met on the schematic |
| column, critical pulse | ff, -40 C, 1.32 V | dnm_pulse | 59.766 (at least 8) | uA | met on the schematic |
| sense amplifier | ss, 85 C, 1.08 V | sense_offset | 47.737 (at most 100) | mV | met on the schematic |
| sense amplifier | ff, 85 C, 1.08 V | sense_offset | 53.511 (at most 100) | mV | met on the schematic |
| sense amplifier | ff, -40 C, 1.32 V | sense_offset | 54.294 (at most 100) | mV | met on the schematic |
| column, one-phase read | ss, 85 C, 1.08 V | column_split | 483.88 (at least 150) | mV | met |
| column, one-phase read | ss, 85 C, 1.08 V | column_read | 0 (at most 0) | errors | met |
| column, one-phase read | ff, 85 C, 1.08 V | column_split | 1051.4 (at least 150) | mV | met |
| column, one-phase read | ff, 85 C, 1.08 V | column_read | 0 (at most 0) | errors | met |
| column, one-phase read | ff, -40 C, 1.32 V | column_split | 1281.7 (at least 150) | mV | met |
| column, one-phase read | ff, -40 C, 1.32 V | column_read | 0 (at most 0) | errors | met |
| macro: sequencer, decoder, drivers, column | ss, 85 C, 1.08 V | read_access | 3.6937 (at most 4) | ns | met on the schematic |
| macro: sequencer, decoder, drivers, column | ss, 85 C, 1.08 V | read_access_1ph | 2.4362 (at most 2.5) | ns | met on the schematic (stretch) |
| macro: sequencer, decoder, drivers, column | ss, 85 C, 1.08 V | access_data | 0 (at most 0) | bits | met on the schematic |
| macro: sequencer, decoder, drivers, column | ss, 85 C, 1.08 V | access_wl_glitch | 7.2795 (at most 100) | mV | met on the schematic |
| macro: sequencer, decoder, drivers, column | ss, 85 C, 1.08 V | access_we_glitch | 18.486 (at most 100) | mV | met on the schematic |
| macro: sequencer, decoder, drivers, column | ff, 85 C, 1.08 V | read_access | 3.2243 (at most 4) | ns | met on the schematic |
| macro: sequencer, decoder, drivers, column | ff, 85 C, 1.08 V | read_access_1ph | 1.9728 (at most 2.5) | ns | met on the schematic (stretch) |
| macro: sequencer, decoder, drivers, column | ff, 85 C, 1.08 V | access_data | 0 (at most 0) | bits | met on the schematic |
| macro: sequencer, decoder, drivers, column | ff, 85 C, 1.08 V | access_wl_glitch | 11.339 (at most 100) | mV | met on the schematic |
| macro: sequencer, decoder, drivers, column | ff, 85 C, 1.08 V | access_we_glitch | 19.613 (at most 100) | mV | met on the schematic |
| macro: sequencer, decoder, drivers, column | ff, -40 C, 1.32 V | read_access | 2.9659 (at most 4) | ns | met on the schematic |
| macro: sequencer, decoder, drivers, column | ff, -40 C, 1.32 V | read_access_1ph | 1.7162 (at most 2.5) | ns | met on the schematic (stretch) |
| macro: sequencer, decoder, drivers, column | ff, -40 C, 1.32 V | access_data | 0 (at most 0) | bits | met on the schematic |
| macro: sequencer, decoder, drivers, column | ff, -40 C, 1.32 V | access_wl_glitch | 13.517 (at most 100) | mV | met on the schematic |
| macro: sequencer, decoder, drivers, column | ff, -40 C, 1.32 V | access_we_glitch | 27.13 (at most 100) | mV | met on the schematic |

Rows missed at a crossing:

- none
