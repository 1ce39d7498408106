# fpn read the stored level instead of the decision level

The fpn bench holds the read-back level, places the ramp a lead above it and lets it fall
0.05 LSB a tick until EOC falls. Its lead was 3 LSB (7.5 mV), while the comparator decides
about 4 LSB above the stored level at tt (compdelay's offset_mv, 10.0 mV). Every sample
therefore decided as COMP rose, with the ramp still at its start, and the printed level
was the stored level plus the lead. The bench printed early_eoc = 1 in each sample, and
no row read it. The fixed-pattern figure of 0.126 LSB was the spread of the stored level
alone, without the comparator's.

The lead is now 6 LSB (15 mV), and a sample whose EOC falls before the ramp moves prints
an error and no level, so that the row cannot be met by a sample that did not decide on
the ramp. Two samples at tt decided at tick 148 and 149 (fpn with `--samples 2` at commit
2972ea7). Each sample now runs about 40 ticks longer.
