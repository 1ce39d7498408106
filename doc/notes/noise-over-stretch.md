# Noise estimate over the stretch limit

The noise bench gave 0.716 mV rms at tt and 0.808 mV at ff_hot against the 0.6 mV
stretch limit (noise bench, schematic). The plan's budget held thermal terms only, and
two terms it left out dominated: the bias lines carried the noise of bias_gen's core
devices into every 5 uA load (0.41 mV at tt), and A's input device (W = 2 um, L = 0.3 um)
was mostly flicker noise (0.28 of its 0.33 mV).

Attempts, each on a scratch copy of the noise bench's run deck with the device names of
the revised stages:

1. Load bias made in the element from its own supply, no pfet lines from bias_gen: 0.632 mV
   at tt. The generator's remaining lines, VCN and VBN, still gave 0.256 mV.
2. A triode lvt device of about 1 Mohm and 8 pF on each of VCN and VBN in bias_gen: the
   lines' term fell to 0.044 mV and the total to 0.585 mV at tt. The sampled noise of A at
   auto-zero was then 0.36 mV, 0.31 mV of it from A's input device.
3. A's input device at W = 4, 6 and 8 um (L = 0.5, 0.6 and 0.5 um): 0.525, 0.509 and 0.501
   mV at tt. W = 6 um, L = 0.6 um was kept, with K2's small input split off so that K1's
   output is not loaded. With the wider loads of the same revision the estimate is 0.510 mV
   at tt and 0.597 mV at ff_hot.

## The drawn element with the ground-tracking bias

With the bias sinks in moderate inversion (note "Decision level follows the element's
ground") and each island's charge sensed on the drawn element (note "Noise estimate from
the drawn element's own islands"), the extracted element gives 0.736 mV at ff_hot and
0.618 mV at tt (noise bench at commit d0a3268, `signoff sim signoff/olapex.toml noise
--corner CORNER`, 68 s and 271 s of CPU). Both miss the 0.6 mV stretch limit.

### Where the noise comes from

The terms were split by device on a scratch copy of the bench's run deck at the same
commit. Each phase's .noise ran with a summary of every generator (the pts_per_summary
argument of `noise`), and each device's density was weighted and referred as the bench
weights and refers its phase. The devices of the extracted netlist were grouped by the
nets on their terminals. The device sums reproduce the bench's totals to 0.001 mV at
both corners. The table gives ff_hot in mV rms, with the generator's lines kept noisy,
so that the bias_gen row is the bench's lines term.

| Group | AZ | hold | CRST | conversion | Total |
|---|---|---|---|---|---|
| A's input (flicker 25% of the power) | 0.300 | 0.174 | 0.207 | 0 | 0.404 |
| K1's input (flicker 48%) | 0.001 | 0.001 | 0.192 | 0.177 | 0.261 |
| column sink | 0.174 | 0.186 | 0.003 | 0 | 0.254 |
| follower of pixel 1 | 0.167 | 0.178 | 0.003 | 0 | 0.244 |
| replica sinks on VBP (four) | 0.186 | 0.101 | 0.036 | 0.100 | 0.237 |
| A's loads, cascode and enables | 0.156 | 0.093 | 0.106 | 0.001 | 0.210 |
| closed switches and the bench's switch copies | 0.122 | 0.090 | 0.122 | 0.032 | 0.197 |
| replica pfets, xbnc and xbr | 0.103 | 0.058 | 0.019 | 0.059 | 0.133 |
| bias_gen | 0.103 | 0.071 | 0.005 | 0.038 | 0.131 |
| K1's loads and other devices | 0.002 | 0.002 | 0.082 | 0.067 | 0.106 |
| K2, the logic and the other pixels | 0.009 | 0.006 | 0.006 | 0.007 | 0.015 |
| total | 0.493 | 0.363 | 0.338 | 0.227 | 0.736 |

At tt the same groups are 0.332, 0.226, 0.216, 0.198, 0.199, 0.168, 0.184, 0.113, 0.116
and 0.085 mV, 0.618 mV in all.

A's thermal noise in AZ is set by the capacitance that A drives in unity gain, which is
mostly the island itself, and the island's charge is referred through C_S. A's size does
not change it, and a load on Y does. The column's noise is sampled at AZ
and again at hold, and only the capacitance on COL limits it. The column sink now makes
more of it than the follower, at gm/Id = 12.3 1/V against the follower's 16.5 1/V
(ff_hot, operating point of the hold phase). The four replica sinks put their noise
current on VBP, and A's and K1's loads carry it with the ratio of their currents to the
replica's. The generator's term is mostly the flicker noise of
xmo5 (77% of its share) and the thermal noise of the filter device xrbn.

Feeding A's and K2's load gates through their own filter (10 Mohm and a 200 fF unit to
VSS, on a scratch copy of the extracted netlist) cut the replica sinks' AZ share from
0.186 to 0.024 mV, but their CRST share rose from 0.036 to 0.108 mV. In CRST the same VBP
noise moves A's output and K1's trip point and partly cancels across C, which the split
undoes. The total fell to 0.720 mV. Splitting the replica was therefore not pursued.

### Single changes

Each row is one change on a scratch copy of the extracted netlist of commit d0a3268,
edited by hand, at ff_hot. The bias_gen row was also run on the bench with bias_gen's
schematic changed, which gave the same 0.727 mV.

| Change | ff_hot (mV) |
|---|---|
| none | 0.736 |
| VBP's bypass at 15 um x 15 um in place of 7 um x 7 um | 0.720 |
| VBP's bypass at 25 um x 25 um (about 1.3 pF) | 0.708 |
| one 200 fF unit from Y to VSS | 0.697 |
| two units from Y to VSS | 0.678 |
| one unit from COL to VSS | 0.724 |
| column sink an nfet_01v8_lvt, W = 0.42 um, L = 1.9 um (1.38 uA, gm/Id 7.6 1/V) | 0.709 |
| bias_gen's VBN filter four times and VCN's twice as long | 0.727 |
| A's enable xne at W = 4 um in place of 1 um | 0.731 |
| K1's input at W = 8 um in place of 4 um | 0.733 |
| A's and K2's load gates through 10 Mohm and 200 fF | 0.720 |

K1's wider input lowers its own flicker term but adds its gate to the AZ island, and
the two nearly cancel.

### Attempts

| Attempt | Change | ff_hot (mV) | tt (mV) | Netlist and run |
|---|---|---|---|---|
| 1 | bias_gen's VBN filter as four nfet_01v8_lvt, W = 0.42 um, L = 20 um, in series, and VCN's as two pfet_01v8_lvt of L = 20 um (the models stop at L = 20 um) | 0.727 | 0.611 | extracted element with bias_gen's schematic changed, noise bench, 64 s and 315 s of CPU; the lines term fell from 0.130 to 0.071 mV |
| 2 | as 1, with VBP's bypass at 25 um x 25 um, the lvt column sink and A's enable at W = 4 um | 0.672 | 0.562 | scratch copy of the extracted netlist, edited by hand |
| 3 | as 2, with the array's four corner dummies as loads to VSS, two on Y and two on COL | 0.598 | 0.506 | the same |
| 4 | as 3, with A's input at W = 12 um, L = 0.6 um | 0.583 | 0.491 | the same |

At tt the lvt column sink carries 1.11 uA where the present sink carries 1.05 uA, and
at ff_hot 1.38 uA against 1.37 uA (operating point of the hold phase). Its current at
ss_cold was not run.

Attempts 3 and 4 meet the limit only in a scratch estimate, by 0.002 and 0.017 mV at
ff_hot, and neither is drawn. Both need the corner dummies wired to Y and to COL, where
the array now keeps every moving net away from the X plates, a MIM of about 1.3 pF for
VBP, and new devices for the column sink, A's enables and A's input. None of the rows
that these changes touch was run on them: codes and frame (COL settles in the two ticks
after reset with up to 400 fF more), stability (A's margins and gain with 400 fF more on
Y and twice the input), supplystep (VBP's bypass on VSS is thirteen times larger),
compdelay and supply. No change was adopted, so the element stays at 0.736 mV at ff_hot
and 0.618 mV at tt. The best figure run on the bench is attempt 1's 0.727 mV at ff_hot.
