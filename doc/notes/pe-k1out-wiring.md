# Wiring on K1's output

In the previous drawing of pe_core (commit d331d4b, with K1's loads at W = 16 um and
L = 1 um), k1out ran under the amplifier row on met3 over a grounded met3 wire, from K1's
two output columns to K2's input, and the VBP and VCP lines of K1 and K2 crossed it on
their way down. Its extraction gave 9.8 fF of wiring capacitance, most of it to VSS
(2.8 fF), VCP (2.2 fF) and VDD (2.2 fF).

K1's loads are now two W = 4 um, L = 0.5 um halves over a single output column. K1's
nfets, xk1low and K2's nfets share one diffusion under it, and xscrst sits on the column
between the nfets and the loads. k1out is li alone, with no metal: the column from the
nfets to the loads, and one branch to K2's input gate, which is contacted above its
diffusion. K1's gate lines rise on the far side of the VDD line of K1's nfet cascode. The
load bias lines leave K1 over the top of its loads, and enkoff, COMP and crston go round
through the gaps beside the stage, so no line runs along k1out. li's few hundred ohms
are negligible beside K1's output resistance.

Wiring capacitance from `signoff extract signoff/pe_core.toml pe_core`, before on the
previous drawing and now at commit 95b5280:

| Net | Before (fF) | Now (fF) | Largest couplings to signal nets now (fF) |
|---|---|---|---|
| k1out | 9.83 | 1.64 | K1's cascode source 0.37, Z 0.08, crston 0.05 |
| Z | 33.81 | 25.22 | plate 9.89, X2 1.73, X1 1.15, k2out 0.61 |
| X | 19.33 | 19.34 | YS 3.51, Y 3.29, enaon 1.63 |
| Y | 10.78 | 10.78 | X 3.29, plate 0.56 |
| COL | 18.15 | 17.26 | RAMP 2.16, plate 1.55 |

The Z and crston couplings of k1out are xscrst's own, between its terminals and its gate.
k1out couples to k2out by 5 aF.

compdelay was run on the extracted element with `signoff sim`, on a copy of the project
whose pe_core configuration also lists bias_gen by its schematic, because the
configuration's own run stops on the missing bias_gen (signoff/pending). These are no
sign-off figures.

| Corner | Previous drawing (ns) | Now (ns) |
|---|---|---|
| tt | not run | 11.6 |
| ss_cold | not run | 13.4 |
| ss_hot | 24.2 | 15.1 |
| ff_hot | no figure | no figure |

At ff_hot the comparator's offset (12.3 mV on the previous drawing, 12.5 mV now) reaches the
5 LSB above the stored level from which the bench searches for the decision level. The
search then ends at its start, the decision comes before the staircase's step, and the
bench prints a negative delay (-10.5 and -23.4 ns). The offset at the other corners is
6.6 to 9.5 mV now, and 8.2 mV on the previous drawing at ss_hot.
