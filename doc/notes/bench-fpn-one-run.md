# Mismatch samples ran their acquisition twice at a 0.5 ns step

fpn ran each sample twice. A first run to tick 105 read the stored level on Y, and a
second run from t = 0 placed the slow ramp 3 LSB above that level. Both ran `tran 0.5n`,
which caps ngspice's largest step at 0.5 ns, and the second ran on to tick 240 after the
decision at about tick 150. A sample took about 220 s, and the 30 samples 6584 s in the
sign-off at commit cb1286a (run in /tmp/runs-time/base-out, two runs at a time).

Each sample is now one run. The bench holds a copy of Y from read-back until half a tick
before CRST opens (an ideal track-and-hold fed by a controlled source, which draws
nothing from Y), and the ramp follows that held level 3 LSB up from tick 96. The largest
step is 10 ns, because every phase edge is a breakpoint and the step shrinks there
anyway, and `stop when` ends the run once EOC has fallen. A 1 Tohm resistor on the hold
node gives it a DC path, since ngspice otherwise finds its matrix singular at the
operating point. The known answer of the level measure now falls at tick 100,
before COMP rises, so that the stop never comes ahead of it.

| 30 samples at tt | CPU | sigma of level_lsb | mean of level_lsb |
|---|---|---|---|
| two runs, 0.5 ns | 6584 s | 0.1482 | 343.050 |
| one run, 10 ns | 559 s | 0.1475 | 343.078 |

Sample by sample the level moved by +0.029 LSB on average, 0.05 LSB at most. Where the
operating point needed gmin stepping, the log shows "Too many iterations without
convergence" after "condition met: stop"; ngspice prints the operating point's first
failed attempt in place of "pause requested" there, and the run itself is whole.
