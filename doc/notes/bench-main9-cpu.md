# main9 over its CPU aim on the drawn element

The aim is 20 minutes of CPU for main9, which converts nine levels on all four pixels
with full ramps: 36 conversions, 659 us of circuit time and 13,180 logic clock ticks. On
the schematic at reltol 1e-4 it took 2012 to 2177 s. It now runs on the extracted
pe_core and took 1645 s in the sign-off at commit 2e7c96c, run alone on the machine, and
2381 s in the one at commit d167a45, which shared the machine with other simulations.

Where the time goes, from `.option acct` on one four-pixel frame (73.5 us, 1470 ticks)
of the extracted element at tt, commit b742b2d, each run alone on one thread but with
other simulations sharing the machine:

| Setting | Timepoints | Rejected | Newton iterations | CPU | Codes |
|---|---|---|---|---|---|
| reltol 1e-3 (main9's own) | 22,140 | 1,869 | 72,119 | 361 s | 19 91 162 233 |
| reltol 1e-3, xtrtol 7 | 17,159 | 260 | 56,872 | 298 s | 20 91 162 233 |
| reltol 1e-3, abstol 1e-10, vntol 1e-5 | 22,127 | 1,858 | 71,417 | 362 s | 19 91 162 233 |
| reltol 1e-4 (frame's setting then) | not counted | | | 542 s | 19 91 162 233 |

Each tick costs about 15 timepoints at 3.3 Newton iterations, and each iteration about
5 ms, which is the evaluation of some 450 BSIM4 devices (the element with its drivers,
the ramp buffer, the bias generator and the 21 kit buffers that carry the phases). A
run with the logic absent and nothing moving still took 8 timepoints a tick: the clock
edge is a breakpoint, and the step restarts at a tenth of the largest step after it.

Attempts, each checked against the codes at tt, where main9 runs:

1. reltol 1e-3 in place of 1e-4: the 36 codes stayed and every CDS output moved by
   0.013 LSB at most, in two thirds of the time (on the schematic). Kept.
2. xtrtol 7, which gives back the truncation-error tolerance that XSPICE devices take
   to 1: 18% less CPU on the frame above, but pixel 1's code rose from 19 to 20, its EOC
   one tick earlier, and its CDS output moved by 0.34 mV. Not kept; on the codes bench
   at ss_hot it had already moved an EOC by 10.9 ns (see the note on solver options).
3. abstol 1e-10 and vntol 1e-5: no fewer iterations and no less time. Not kept.

Earlier, on the codes deck: device bypass saved 20% but set the CDS outputs 0.3 to
0.45 LSB low, gear integration saved nothing, and a 20 ns largest step saved 5% for a
0.066 LSB error (note on solver options).

main9 therefore stays over its aim, and the sign-off's wall time is main9's, since the
other benches finish inside it on 8 cores. Its time-out of 60 minutes holds with
room. What is left would change the bench's content (fewer devices in the phase path,
ideal phase sources, or shorter ramps) and is not done.

## The other long benches

With main9 at 1645 s, the two configurations took 7773 s of CPU in the sign-off at
commit 2e7c96c against the 2-hour aim. frame now runs at reltol 1e-3 (its codes stayed at
every corner). The same change was tried on the next three, each against the figures of
that sign-off at every corner it runs, and none was kept:

| Bench | At reltol 1e-4 | At reltol 1e-3 |
|---|---|---|
| codes | codes as in the sign-off | the first level's code rises by one at tt (0.1914 LSB where 0.7892) |
| supplystep, shift for 20 mV on VDD (LSB) | 0.094, 0.088, 0.099, 0.107 | 0.001, 0.167, 0.002, 0.154 |
| fpn, sigma of 30 samples (LSB) | 0.1258 | 0.1374 |

supplystep reads a shift of a tenth of an LSB as the difference of two decision levels,
and at 1e-3 the integration error of each is of that order.
