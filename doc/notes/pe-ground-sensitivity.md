# Decision level follows the element's ground

K1 trips where its input device, whose source is on the element's VSS, carries the load
current, while Z follows the ramp, which is referred to the ramp buffer's ground. The load
current is a mirror of pe_bias's replica, whose sinks have their gates on VBN from the
bias generator. A rise dV of the element's VSS alone cuts the replica current by the
sinks' gm/Id times dV, so K1's trip point moves against the ramp by dV (1 - g_sink / g_K1),
where g is gm/Id. K1's trip point holds only if the sinks run at the gm/Id of K1's input.

With the sinks at W = 0.5 um, L = 4 um in strong inversion, that was 0.58 to 0.61 of the
step, about 4.5 LSB for 20 mV. A rising step also tripped K1 outright when it landed close
to the decision. K1's input current falls at once, but the load current only as fast as
VBP follows, and VBP waited for VCP, which had to slew by about five times the step
through its bypass capacitor. The 6.0 LSB at tt and 6.6 LSB at ss_hot that the
supplystep bench gave for a rising step were such trips, the distance from the step to
the decision rather than a level shift.

## Design

The VBN family (bias_gen's diode xmo5, the column sink xsink and pe_bias's sinks) keeps
one shape, so that the mirror ratios hold over the corners. It is now W = 1.32 um,
L = 2 um, in moderate inversion. Four of the replica's five sinks (xbn) pull on VBP
itself, and the fifth (xbnc) carries the current that sets the cascode drop through xbr,
which is five times as long (245 um), so VCP still sits 0.26 V below VBP at tt. The
bypass MIMs xcbp and xccp are on VSS instead of VDD, so that a ground step reaches VBP at
once.

| Figure | Before | After |
|---|---|---|
| gm/Id of the replica sinks (1/V) | 5.5 to 7.9 | 12.3 to 16.8 |
| gm/Id of K1's input at its trip point (1/V) | 13.9 to 18.8 | 13.8 to 18.7 |
| K1's trip point against the ramp, for each volt of ground step | 0.58 to 0.61 | 0.08 to 0.12 |
| saturation voltage of the column sink (V) | 0.21 to 0.30 | 0.09 to 0.14 |
| gate capacitance on VBN for each element, tt (fF) | 68 | 82 |

These are operating points of a scratch deck with bias_gen, pe_bias, the column sink and
K1 in unity feedback at the four corners. The trip point is left to move by about a tenth
of the step because about as much of the step reaches Z through its strays on the drawn
element.

With four sinks straight on VBP and the bypass on VSS, K1 rides through a rising 20 mV
step that lands 200 ns or more before its decision at ff_hot. With all five sinks below
xbr it tripped for any step that landed within about 295 ns of the decision. The supplystep bench lands its step 240 ns (ff_hot) to
385 ns (ss_cold) before the decision. These limits come from a scratch deck of bias_gen,
pe_bias, A, K1, K2 and C with the step in 5 ns, at W = 1.35 um. Ideal load tracking with
a 1 ns lag brought the limit to about 110 ns there.

## Results

supplystep bench on the extracted element, `signoff sim signoff/olapex.toml supplystep
--corner CORNER`, before at commit 09387c5 and after at commit 565e183. The figures are
the shift of the decision level in LSB for a 20 mV step.

| Corner | VSS up, before | VSS down, before | VSS up, after | VSS down, after | VDD (0.25 limit), after |
|---|---|---|---|---|---|
| tt | 6.026 | -4.521 | 0.157 | -0.040 | 0.062 |
| ss_cold | 4.314 | -4.426 | 0.067 | 0.031 | 0.071 |
| ss_hot | 6.565 | -4.536 | -0.045 | 0.154 | 0.079 |
| ff_hot | 4.601 | -4.622 | 0.098 | 0.029 | 0.095 |

The worst corner reads 0.157 LSB, and the ground_step row holds it to 0.2 LSB. What
remains is the spread of g_sink / g_K1 over the corners and the change of K1's decision
delay with its current, which the step moves by about a third. On the schematic, which
lacks Z's strays, the same bench reads 0.44 to 0.80 LSB at tt, ss_cold and ss_hot, and
its ff_hot figure is disturbed by elements that latch together (note "Elements on one
ramp line latch together").

## Attempts

Each attempt before the drawn ones was run on a scratch copy of the supplystep deck with
only the unstepped element and the two ground-stepped ones, on the netlist named.

| Change | Worst figure (LSB) | Netlist and corners |
|---|---|---|
| 1. VBN family at W = 2 um, L = 2 um, five sinks below xbr, bypass on VDD | 0.64 at tt | schematic, tt |
| 2. W = 1.35 um, L = 2 um, bypass on VSS | 0.18 at tt, 4.43 at ff_hot | extracted netlist of 09387c5 with the devices edited, tt and ff_hot |
| 3. as 2, four sinks on VBP and xbr five times as long | 0.241 at ss_hot | the same, four corners |
| 4. as 3, drawn (commit d9d905c) | 0.265 at ss_hot | supplystep bench, extracted, four corners |
| 5. as 4, W = 1.32 um (commit 565e183) | 0.157 at tt | supplystep bench, extracted, four corners |

In attempt 2 the rising step at ff_hot still tripped K1 at once. In the comparator scratch
deck, removing the bypass MIMs, feeding K1's load gate through a poly resistor with a MIM
to VSS, or feeding A's and K2's load gates through a resistor each moved the shortest safe
lead by less than 2 mV of ramp. Only taking the sinks' current straight to VBP gave a
margin at ff_hot. Attempt 4 was over-compensated at ss_hot (VSS up -0.102, down 0.265)
and nearly exact at tt, and W = 1.32 um splits the difference.

## Costs

| Figure | Before | After | Run |
|---|---|---|---|
| noise at the CDS output, ff_hot (mV rms, 0.6 stretch limit) | 0.590 | 0.649 | noise bench, extracted |
| the same on the schematic | 0.609 | 0.670 | noise bench, schematic |
| noise at the CDS output, tt (mV rms) | 0.505 | 0.554 | noise bench, extracted |
| element supply current, tt (uA) | 17.5 | 18.1 | supply bench, extracted |

The before figures on the extracted element are those of the sign-off run at commit
3d2d618. The noise stretch row is now missed at ff_hot. At twice the gm for the same
current, the column sink's and the replica sinks' own noise and the generator's noise on
VBN reach the sampled levels with about twice the gain. On the schematic at ff_hot the az
and hold terms rose from 0.378 and 0.301 mV to 0.421 and 0.342 mV, and the bias-line term
from 0.056 to 0.109 mV. The noise is the other face of the fix, because a load current
that follows VSS against VBN follows VBN's own noise with the same gain. The supply current
rose because the four sinks on VBP see a higher drain voltage. The element now loads VBN
with a fifth more gate capacitance, and the line's settling at wake-up grows with it.
