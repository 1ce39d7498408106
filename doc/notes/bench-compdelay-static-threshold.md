# Decision delay read short

compdelay centred its 1 LSB step on the ramp level at which EOC fell during a fall of
0.1 LSB a tick. With a ramp still moving, the comparator decides some way past its
static threshold, so that level lay past the threshold and the deciding step ended more
than 0.5 LSB past it. The larger overdrive gave a shorter delay.

The threshold is now found with the ramp held. A fall of 0.4 LSB a tick gives a first
guess, and a bisection over 1 LSB from 0.25 LSB below that guess holds the staircase's
last level for 10 ticks and asks whether EOC falls, down to 1/256 LSB. The staircase
before the held level is the delay run's own, so the comparator meets the level with the
same history. An ideal comparator on a copy of the staircase is searched in the same
runs and must come out at its known 0.4 mV. The deck prints the centring of the deciding
step against the threshold (centring_lsb, the delay is left out beyond 0.25 LSB) and the
lag of the first guess (lag_lsb). EOC now carries the 10 fF wire of the element benches.

The read-back level that places each run's ramp is held by the bench from a copy of Y,
so each run goes through acquisition once, where the deck used to run the first 105
ticks a second time to read it. The deck includes bias_gen's schematic, so it runs in a
configuration that lists pe_core alone.

| Corner | delay before (ns) | delay now (ns) | threshold now (V) | level before (V) | lag of the 0.4 LSB a tick fall (LSB) |
|---|---|---|---|---|---|
| tt | 17.739 | 20.585 | 0.85800 | 0.857649 | 0.119 |
| ss_cold | 19.138 | 22.505 | 0.84337 | 0.843123 | 0.166 |
| ss_hot | 21.907 | 25.205 | 0.85379 | 0.853441 | 0.209 |
| ff_hot | 13.778 | 18.989 | 0.85941 | 0.858919 | 0.240 |

"Before" is the bench at commit cb1286a in a whole sign-off run, "now" is `signoff sim
signoff/olapex.toml compdelay` on the same circuit. The old levels lay 0.10 to 0.20 LSB
below the threshold, and the delay read 2.8 to 5.2 ns short. At ss_hot the delay now
misses the 25 ns limit.

The delay is steep in the centring, about 0.3 ns for 0.01 LSB at tt, which is why the
search goes to 1/256 LSB. A search of 6 steps (1/64 LSB) gave 20.35 ns at tt.
