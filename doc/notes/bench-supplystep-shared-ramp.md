# Elements on one ramp line latch together

The supplystep bench converts five elements on one ramp line, one unstepped and four with
a step on their own supply or ground. On the schematic at ff_hot (commit 565e183) the
element with its ground stepped up latched 44 ns (0.87 LSB) before the unstepped element
would have on its own, and the unstepped element and both supply-stepped elements latched
within 0.1 ns of it. The bench then read 0 and -0.001 LSB for the supply steps and -1.277
LSB for the ground step down, figures of the cluster rather than of each element.

Scratch copies of that run's deck told the coupling apart.

| Scratch deck | Result at ff_hot, schematic |
|---|---|
| without the two supply-stepped elements | each element at its own time: ground up 0.839, down -0.415 LSB |
| the unstepped element on its own bias generator and bias lines | a cluster of the unstepped, one ground-stepped and one supply-stepped element |
| the unstepped element on its own ramp line (same source, 200 ohm, 4 pF) | each element at its own time: supply up 0.012, down 0.010, ground up 0.799, down -0.426 LSB |

The elements reach each other through the shared ramp line. The path inside the element
was not traced. On the extracted element the full deck and a copy without the
supply-stepped elements gave the same ground figures within 0.01 LSB at tt (0.157 and
0.166) and ss_hot (0.154 and 0.159), so the bench's extracted figures stand. In an array,
elements on one ramp line whose levels lie within about a code of each other may decide
together. This has not been studied further.
