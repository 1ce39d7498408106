# Conversion benches spent half their steps on the logic's clock

The logic's clock was a 20 MHz pulse with 1 ns edges through 50 ohm into an adc_bridge.
Each of its four corners a tick is a breakpoint, and after a breakpoint ngspice limits the
next step to a tenth of the shorter of the last step and the gap to the next breakpoint.
A pulse's corners come in pairs 1 ns apart, so every edge restarted the step from about
40 ps. In 20.4 us of codes at tt (three windows, scratch copy of the run deck), a tick in
which nothing moved took 25 steps, and a conversion tick 36. The element never sees this
clock, only the phases and the ramp code that the logic sends out through bridges and kit
buffers.

The clock is now a timing mark: a sawtooth that jumps to VDD 0.7 ns into each tick and
falls to 0 V over the period, so the jump is its only breakpoint. The bridges into the
logic pass their inputs on after 1 ps and d_cosim answers after 2 ns, where both were
1 ns. The logic's clock edge moves from 1.7 ns to 0.7 ns into the tick, and EOC reaches
the logic 1 ns earlier as well, so the synchroniser samples EOC exactly as before. The
phases and the ramp code still change 2.7 ns into the tick, with their 1 ns edges.

The 2 ns answer is also what keeps d_cosim from cutting a step back. The first step after
the mark's breakpoint is at most a tenth of the 10 ns largest step, so it always ends
before the logic answers; a step that ended later would be cut back to before the time
that Icarus had reached, and Icarus cannot go back (a clock made inside the Verilog did
exactly that, with "time reversal" errors from the Icarus shim).

| 20.4 us of codes at tt | steps | rejected | iterations | CDS outputs of the three levels (V) |
|---|---|---|---|---|
| pulse clock | 14449 | 1561 | 47435 | 0.5392639, 0.6066509, 0.6742413 |
| timing mark | 7687 | 1737 | 33425 | 0.5392847, 0.6067622, 0.6742522 |
| pulse clock, reltol 1e-5 | 19592 | 3597 | 70122 | 0.5392568, 0.6067072, 0.6742406 |

The three codes (20, 47, 74) were the same in every run.
