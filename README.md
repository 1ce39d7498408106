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

RESULTS_TABLE

## Commands

Convert the nine-level staircase on all four pixels at typical and print the code table:

    make main9

Run the project's tests (the code-error report and the logic's self-checking testbench):

    make test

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
