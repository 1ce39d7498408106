# Olapex

Olapex is the processing element of a feature-detection image sensor on SKY130. One
element takes four photodiodes to four 8-bit codes on a single 1.8 V supply. Each 3T
pixel drives a switched-capacitor CDS stage whose amplifier keeps the pixel's level on
one of four 200 fF MIM state capacitors. The CDS capacitor is then reused as the offset
store of a two-inverter comparator, and a global falling ramp, stepped at 20 MHz, with a
down-counter in the conversion logic completes a single-slope converter. The element
follows the four-photodiode element of "A 176 x 120 Pixel CMOS Vision Chip for Gaussian
Filtering with Massively Parallel CDS and A/D-Conversion" (section III-A).

```
  photodiodes PD1..4                         VREF 0.5 V
        |                                        |
 +------v----------------------------------------v----------------------+
 | pe_core                                                              |
 |  4 x 3T pixel --COL--[ACQ]-- C --[ACQ]-- X --> A --> Y               |
 |  1 uA sink                               C_S1..4 around A            |
 |                    Y or RAMP --[RD/CONV]-- C --[RD|CONV]-- Z         |
 |                    Z --> K1 --> K2 --> latch-off --> EOC             |
 +-------^--------------------------------^-------------------|---------+
         | RAMP (4 pF line)               | VBP VCP VCN VCP1 VCN1 VBN
   ramp_buffer                         bias_gen                |
         ^ staircase through 1 kohm                            | EOC
         |                                                     v
         +-------------- ramp code <------------------- conv_ctrl
                                      phases through sky130_fd_sc_hd__buf_2
```

## Blocks

| Block | Source | Contents |
|---|---|---|
| pe_core | cells/pe_core.spice, cells/pixel.spice, cells/dcinv.spice, cells/switch.spice | four pixels, column sink, CDS amplifier A with C and C_S1..4, comparator K1 and K2 with latch-off and EOC gate, switch drivers |
| ramp_buffer | cells/ramp_buffer.spice | folded-cascode OTA in unity gain with a native nfet input pair |
| bias_gen | cells/bias_gen.spice | self-biased constant-gm reference with start-up, and every bias line |
| olapex | top/olapex.spice | the three blocks wired with estimated wire loads |
| conv_ctrl | rtl/conv_ctrl.sv | sequencer, down-counter, EOC synchroniser, four 8-bit code registers |

## Results

Every figure below is from the schematic: all three blocks as transistors with junction
areas and estimated wire loads, the conversion logic cosimulated where a row runs it. They
come from one `signoff run signoff/olapex.toml` at commit 9ade40c, except the PD leakage,
which is from `signoff sim signoff/olapex.toml pdleak` at each corner on the same netlists.
Corners are tt (1.8 V, 27 C), ss_cold (1.7 V, -20 C), ss_hot (1.7 V, 85 C) and ff_hot
(1.9 V, 85 C).

| Figure | Limit | tt | ss_cold | ss_hot | ff_hot | Bench |
|---|---|---|---|---|---|---|
| code error after end-point fit, nine levels, 24-code windows | 1.5 LSB (0.75 stretch) | 0.24 | 0.24 | 0.24 | 0.24 | codes |
| nine levels on four pixels, full ramps: conversions | 36 | 36 | | | | main9 |
| nine levels on four pixels: worst code error | 1.5 LSB | 0.24 | | | | main9 |
| one frame, four levels: conversions | 4 | 4 | 4 | 4 | 4 | frame |
| one frame: worst code error | 1.5 LSB | 0.25 | 0.25 | 0.25 | 0.25 | frame |
| fixed-pattern spread at mid-scale, 30 mismatch samples | 0.8 LSB sigma | 0.14 | | | | fpn |
| comparator decision delay, 1 LSB step | 25 ns | 17.9 | 21.4 | 24.2 | 15.3 | compdelay |
| ramp buffer settling to 0.1 LSB into 4 pF | 35 ns | 6.0 | 6.3 | 6.8 | 5.6 | bufstep |
| ramp buffer static bend over the ramp | (own row, 10 samples) 0.1 LSB | 0.014 | | | | bufbend |
| element supply current, four-pixel frame, dark | 24 uA | 5.42 | | | | supply |
| ramp buffer quiescent current with its bias | 600 uA | 363 | | | | bufiq |
| noise at the CDS output (estimate from .noise) | 0.6 mV rms (stretch) | 0.716 | 0.611 | 0.723 | 0.808 | noise |
| CDS loop phase margin | 60 deg | 115 | 92 | 97 | 110 | stability |
| auto-zero loop phase margin, worst stage | 60 deg | 111 | 102 | 131 | 106 | stability |
| ramp buffer phase margin, 4 pF | 60 deg | 76 | 74 | 77 | 78 | stability |
| K1 gain in conversion | 35 to 46 dB (design target) | 38.1 | 40.7 | 38.9 | 37.0 | stability |
| bias generator start-up, 1 us and 1 ms ramps | 10 us | 0.0 | 0.02 | 0.0 | 0.0 | startup |
| PD-node leakage | (own row) 1 pA | 0.001 | 0.0003 | 0.27 | 0.28 | pdleak |

In that run the nine-level bench (main9) took 2177 s of CPU on one thread, and the
whole sign-off took 50 minutes on 7 cores. An earlier main9 run of the same circuit took
1812 s, so the bench's 60 minute bound has room. A start-up time of 0 means that the
reference current was within 2% of its final value before the supply reached 90%. The noise figure misses
its stretch limit and is listed in signoff/pending with the rows that have no bench yet
(the model agreement, the logic's bench and reset rows, and its OpenROAD flow). The element
converts with levels placed at the centres of their codes on the typical transfer. The code
table of the codes and main9 benches prints each level's CDS output in codes beside its
code.

## Commands

Convert the nine-level staircase on all four pixels at typical and print the code table
(about 30 minutes of CPU):

    make main9

Run the project's tests (the code-error report and the logic's self-checking testbench):

    make test

Draw pe_core into build/layout/pe_core.gds with the klayout.db script layout/pe_core.py,
and render doc/pe_core_layout.png from it (the PNG is generated, and committed):

    make layout
    make layout-png

signoff/pe_core.toml signs the drawn element off on its own: DRC, LVS, and the comparator
delay on the extracted netlist. Its planted layout fault (tests/faults/pixel_well_untied.patch)
draws the followers' isolated p-well without its tap to COL, and LVS must fail on it.

CI (`.ci/run`) builds the cosimulated logic, runs the tests and then `signoff run
signoff/olapex.toml`, whole.

## Sign-off

The project needs `signoff`, the sign-off command installed on the design machines. Only
a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every
failed item stands in signoff/pending, which CI prints with its reasons. The configuration
signoff/olapex.toml includes the locked limits in signoff/olapex.limits.toml and adds the
cells and benches.

Tools used: ngspice 45 with XSPICE d_cosim, Icarus Verilog 13, Python 3 with pytest, GNU
make, and the SKY130 PDK (sky130_fd_pr models, sky130_fd_sc_hd cells).
