# Solver options that were tried and not kept

Each option below was tried on a scratch copy of the codes deck, 20.4 us (three windows)
of the circuit at commit cb1286a, and compared with the same run at reltol 1e-5 for the
CDS output of each level and, at ss_hot, for the time at which EOC fell. The codes were
the same in every run at tt. The slowest decisions show the damage first: at ss_hot the
second and third levels decide about 50 ns after their ramp step, within 2 to 5 ns of the
logic's clock edge, so a shift of a few nanoseconds changes their code by one.

| Option | Iterations | Worst error found | Kept |
|---|---|---|---|
| none (reltol 1e-4, trtol 1) | 33425 at tt | 0.022 LSB, 1.1 ns | yes |
| bypass=1 | +3%, but 20% less CPU (pulse clock) | CDS outputs 0.3 to 0.45 LSB low | no |
| method=gear | +13% (pulse clock) | 0.019 LSB | no, no gain |
| reltol 1e-3, xtrtol 7 | -33% against xtrtol 7 | CDS outputs 0.11 to 0.14 LSB high | no |
| xtrtol 7 (trtol from 1 back to 7) | -25% | EOC 10.9 ns early at ss_hot, one code up | no |
| xtrtol 3 | -18% | EOC 2.1 ns early at ss_hot | no |
| xtrtol 2 | -11% | EOC 1.6 ns early at ss_hot | no |
| largest step 20 ns, xtrtol 7 | -5% against 10 ns | 0.066 LSB | no |

ngspice sets trtol to 1 whenever a deck holds an XSPICE device ("Reducing trtol to 1 for
xspice 'A' devices" in the log), and the option xtrtol replaces that value. The
conversion decks keep trtol at 1.
