# Olapex

Olapex is the processing element of a feature-detection image sensor on SKY130. One
element takes four photodiodes to four 8-bit codes on a single 1.8 V supply. Each 3T
pixel drives a switched-capacitor CDS stage whose amplifier keeps the pixel's level on
one of four 200 fF MIM state capacitors. The CDS capacitor is then reused as the offset
store of a two-inverter comparator, and a global falling ramp, stepped at 20 MHz, with a
down-counter in the conversion logic completes a single-slope converter. The element
follows the four-photodiode element of "A 176 x 120 Pixel CMOS Vision Chip for Gaussian
Filtering with Massively Parallel CDS and A/D-Conversion" (section III-A). The
datasheet, [doc/datasheet.md](doc/datasheet.md), gives its timing, ports, range, results
and changes from the published element.

```
  photodiodes PD1..4                         VREF 0.5 V
        |                                        |
 +------v----------------------------------------v----------------------+
 | pe_core                                                              |
 |  4 x 3T pixel --COL--[ACQ]-- C --[ACQ]-- X --> A --> Y               |
 |  1 uA sink                               C_S1..4 around A            |
 |                    Y or RAMP --[RD/CONV]-- C --[RD|CONV]-- Z         |
 |                    Z --> K1 --> K2 --> latch-off --> EOC             |
 |  pe_bias: the loads' VBP and VCP from a replica on the element's VDD |
 +-------^--------------------------------^-------------------|---------+
         | RAMP (4 pF line)               | VCN VBN                |
   ramp_buffer                         bias_gen                    | EOC
         ^ staircase through 1 kohm                                 v
         +-------------- ramp code <------------------------ conv_ctrl
                                      phases through sky130_fd_sc_hd__buf_2
```

## Blocks

| Block | Source | Contents |
|---|---|---|
| pe_core | cells/pe_core.spice, cells/pe_bias.spice, cells/pixel.spice, cells/dcinv.spice, cells/switch.spice; drawn by layout/pe_core.py | four pixels, column sink, CDS amplifier A with C and C_S1..4, comparator K1 and K2 with latch-off and EOC gate, switch drivers from sky130_fd_sc_hd cells, and the load bias replica on the element's own supply |
| ramp_buffer | cells/ramp_buffer.spice | folded-cascode OTA in unity gain with a native nfet input pair |
| bias_gen | cells/bias_gen.spice | self-biased constant-gm reference with start-up; sends the VSS-referred lines VCN and VBN through filters of about 1 Mohm and 8 pF, and the buffer's current |
| olapex | top/olapex.spice | the three blocks wired with estimated loads on the ramp and bias lines |
| conv_ctrl | rtl/conv_ctrl.sv; taken through the OpenROAD flow by flow/run.sh | sequencer, down-counter, EOC synchroniser, four 8-bit code registers |
| olapex_model | model/*.sv, parameters in model/params/CORNER.par | real-number SystemVerilog model of the element and its ramp buffer: pixels with their exposure, CDS transfer table, comparator offset and overdrive-dependent delay, the decision level's dependence on the element's ground, buffer settling |

pe_core is drawn: layout/pe_core.py, a klayout.db script, draws the devices from the kit's
layers and rules, with the CDS capacitors as a 3 x 3 array of matched 200 fF MIM units
(C in the centre, C_S1..4 around it, dummies in the corners), X between VREF and a
grounded track so that no wire runs across C_S, and k1out on li alone. In
signoff/olapex.toml pe_core has its layout, so every bench that simulates pe_core runs the
netlist extracted from it; ramp_buffer, bias_gen and the kit buffers of the logic's phases
are simulated from their schematics.

![pe_core layout](doc/pe_core_layout.png)

## Results

Every figure below comes from one `.ci/run` on a clean clone of commit 4c416fc, with
nothing beside it but the shared documents and an empty HOME, which ran `signoff run` on
signoff/olapex.toml and signoff/pe_core.toml; both ended in SIGNOFF PASS, and the four
planted faults were caught. The CI run at commit 2f2bff5, which changes only documents,
plots and the reasons in signoff/pending, gave every figure the same. The stability rows
also come from `signoff sim signoff/olapex.toml stability --corner CORNER` at commit
6ab0019, one run a corner, which gave the same figures.
pe_core is the netlist extracted from its layout (Magic, through signoff) wherever a row
simulates it, as the Netlist column says. The stability bench opens the CDS loop and the
auto-zero loops inside pe_core, and builds the read-back loop and A's gain copies from
the cells' schematics; ramp_buffer, bias_gen and the kit buffers of the logic's phases
are always their schematics. Corners
are tt (1.8 V, 27 C), ss_cold (1.7 V, -20 C), ss_hot (1.7 V, 85 C) and ff_hot
(1.9 V, 85 C). The margin is the worst corner's distance from the limit, negative where
the limit is missed.

| Figure | Limit | tt | ss_cold | ss_hot | ff_hot | Margin | Netlist | Bench |
|---|---|---|---|---|---|---|---|---|
| code error after end-point fit, nine levels, 24-code windows (LSB) | 1.5 (0.75 stretch) | 0.143 | 0.143 | 0.143 | 0.897 | 0.603 (stretch missed at ff_hot, by 0.147) | extracted | codes |
| nine levels on four pixels, full ramps: conversions | 36 | 36 |  |  |  | 0 | extracted | main9 |
| nine levels on four pixels: worst code error (LSB) | 1.5 | 0.64 |  |  |  | 0.86 | extracted | main9 |
| one frame, four levels: conversions | 4 | 4 | 4 | 4 | 4 | 0 | extracted | frame |
| one frame: worst code error (LSB) | 1.5 | 0.25 | 0.25 | 0.25 | 1.16 | 0.34 | extracted | frame |
| fixed-pattern spread at mid-scale, 30 mismatch samples (LSB sigma) | 0.8 | 0.118 |  |  |  | 0.68 | extracted | fpn |
| comparator decision delay, 1 LSB step (ns) | 25 | 14.6 | 15.4 | 17.8 | 13.6 | 7.2 | extracted | compdelay |
| the same on its own, signoff/pe_core.toml (ns) | 25 | 14.5 | 15.0 | 17.8 | 13.6 | 7.2 | extracted | compdelay |
| element supply current, four-pixel frame, dark (uA) | 24 | 18.2 |  |  |  | 5.8 | extracted | supply |
| supply step: decision shift for 20 mV on VDD alone (LSB) | 0.25 (own) | 0.059 | 0.064 | 0.072 | 0.086 | 0.164 | extracted | supplystep |
| ground step: decision shift for 20 mV on VSS alone (LSB) | 0.2 (own) | 0.148 | 0.068 | 0.177 | 0.086 | 0.023 | extracted | supplystep |
| noise at the CDS output, .noise by phase (mV rms) | 0.6 (stretch) | 0.618 | 0.517 | 0.622 | 0.736 | -0.136 (stretch missed at tt, ss_hot and ff_hot) | extracted | noise |
| PD-node leakage (pA) | 1 (own) | 0.0038 | 0.0032 | 0.28 | 0.28 | 0.72 | extracted | pdleak |
| ramp buffer settling to 0.1 LSB into 4 pF (ns) | 35 | 6.0 | 6.4 | 6.8 | 5.6 | 28.2 | schematic | bufstep |
| ramp buffer static bend over the ramp, 10 mismatch samples (LSB) | 0.1 (own) | 0.013 |  |  |  | 0.087 | schematic | bufbend |
| ramp buffer quiescent current with its bias (uA) | 600 | 363 |  |  |  | 237 | schematic | bufiq |
| CDS loop phase margin, in integration (deg) | 60 | 87.7 | 66.4 | 81.0 | 89.8 | 6.4 | extracted | stability |
| auto-zero loop phase margin, worst stage (deg) | 60 | 89.6 | 82.0 | 84.1 | 92.9 | 22.0 | extracted | stability |
| read-back loop phase margin (deg) | 60 (own) | 103.3 | 100.2 | 107.3 | 101.1 | 40.2 | schematic | stability |
| ramp buffer phase margin, 4 pF (deg) | 60 | 75.8 | 73.5 | 76.7 | 77.6 | 13.5 | schematic | stability |
| K1 gain in conversion (dB) | 35 to 46 (target) | 37.8 | 42.1 | 38.7 | 35.9 | 0.9 | extracted | stability |
| A's gain at Y = 0.49 V and 1.13 V (dB) | (printed) | 59.9, 59.0 | 61.2, 58.7 | 58.0, 53.6 | 55.4, 58.3 |  | schematic | stability |
| bias core loop gain, peak (dB) | -3 (own) | -7.2 | -7.4 | -7.3 | -6.8 | 3.8 | schematic | biasloop |
| bias line kick: ring (%) | 5 (own) | 0 | 0 | 0 | 0 | 5 | schematic | biasloop |
| bias generator start-up, 1 us and 1 ms ramps (us) | 10 | 0 | 0.009 | 0 | 0 | 10.0 | schematic | startup |
| ramp buffer settling time constant, the model's (ns) | 6 (own) | 1.34 | 1.25 | 1.69 | 1.29 | 4.3 | schematic | bufstep |
| model against transistors, nine-level code error difference (LSB) | 0.3 | 0 | 0 | 0 | 0 | 0.3 | model, extracted | model |
| logic testbench around the model: failures | 0 | 0 |  |  |  | 0 | logic | logic |
| reset test: outputs unknown after reset | 0 | 0 |  |  |  | 0 | logic | logic |
| conv_ctrl routed by the stock OpenROAD flow: violations | 0 | 0 |  |  |  | 0 | logic | flow |
| worst setup slack, slow and fast Liberty, 5% derate (ns) | 0 (at least) | 35.81 |  |  |  | 35.81 | logic | flow |
| worst hold slack, slow and fast Liberty, 5% derate (ns) | 0 (at least) | 0.179 |  |  |  | 0.179 | logic | flow |

The supply current is 18.2 uA at tt, where the first cut drew 5.4 uA: K1 runs from
read-back until its crossing at the current its decision time needs, and each element
makes its own load bias in pe_bias (a replica branch of 5 uA). The model bench's ground
block run in the same CI run reads the element's current at tt as 25.8 uA at the end of
K1's auto-zero, 19.5 uA in conversion before the decision and 5.0 uA after the
latch-off, so a dark pixel, which crosses near the end of the ramp, draws the most. The
noise figure is the `.noise` estimate of the CDS output, by phase, at its sampling
instants. A start-up time of 0 means that the reference current was within 2% of its
final value before the supply reached 90%. The code table of the codes and main9 benches
prints each level's CDS output in codes beside its code.

The codes bench's nine levels sit at the centres of codes 20 to 236 on the drawn
element's typical transfer. At tt, ss_cold and ss_hot the nine codes are 27 apart, and
the code error is the bow of the CDS outputs against the photocurrent, which lie up to
0.14 LSB from the line through their ends at tt. At ff_hot the comparator decides
1.7 codes further above the stored level than at tt, which puts the first two levels
within a quarter of a code of a code edge, and level 1 converts 0.897 LSB below the line
through the end codes.

The CDS loop is read in integration with pixel 1 selected and its photodiode 0.3 V below
VDD, so that C's bottom plate sits on COL as the pixel's follower and the column sink
drive it. On the element's schematic the same loop has 80.4, 57.7, 72.6 and 83.4 deg at
tt, ss_cold, ss_hot and ff_hot (the same runs with `--schematic`), under 60 deg at
ss_cold; the extracted element, on which the specification signs a drawn block off,
meets it. The auto-zero row's worst stage is K1 in read-back at every corner.

The model bench compares the real-number model with the transistors on the codes
bench's nine levels at each corner, with the model's parameters from block runs made
inside the same bench: its own CDS block run (benches/model/cds.sp) at photocurrents
between the codes bench's levels for the CDS table, the pixel capacitance and the
exposure, compdelay for the comparator, bufstep for the ramp buffer, and block runs of
four mismatch samples and of a ground step. At every corner the model gives the
transistors' nine codes. The logic and flow rows run once, as their benches print no
corner of the element: the logic testbench uses the model's typical parameters, and the
flow times conv_ctrl at ss_n40C_1v60 and ff_n40C_1v95.

The rows not met stand in signoff/pending with their figures: the code error's stretch
limit, missed at ff_hot (three recorded attempts, note "Code error over its stretch limit
on the drawn element"), and the noise's stretch limit, missed at tt, ss_hot and ff_hot
(four recorded attempts, note "Noise estimate over the stretch limit"). A stretch row
gates nothing.

### Logic bench

The logic bench (benches/logic/logic_bench.sv) runs conv_ctrl against the element's
real-number model at typical, with the logic's outputs reaching the model 2 ns after each
clock edge. Each level is placed from the model's own parameters at the centre of its code,
and the expected code is worked out from the same parameters and the ramp: the comparator
decides on the first code below the stored level. A code one step lower is also accepted
where the model's decision delay puts EOC's fall within 3 ns of the next clock edge, since
the synchroniser may then take it a tick later. Codes below the dark level are reached by
shifting the element's decision level through its mismatch input.

| Case | Conversions | Checked |
|---|---|---|
| every code | 256 full ramps, the four pixels in turn | each code at the centre of its step |
| end codes | codes 0, 1, 254 and 255 near both edges, a level above full scale, levels half a code and three codes below code 0 | code, and overflow with code 0 where the ramp is never crossed |
| overflow | pixels 1 and 2 alone, an overflow and a code on each | the overflow flag set, and cleared by the pixel's next code |
| windows | nine windows (start 0 to 255, 1 to 255 codes), five levels each | top, middle and last code, a level above (the start code) and below (overflow) |
| pixel sets | each of the 15 non-empty sets of enabled pixels, two rounds | round-robin order, each pixel's own code, disabled pixels never strobed, every pixel outside its cycle in reset and deselected |
| EOC near an edge | a stand-in EOC falling 300, 100 and 20 ps either side of a clock edge and on it, at five codes | the code shown when EOC fell, and the strobe on the third edge after the fall |

Every strobe is also checked for its valid flag and for the other pixels' codes being held.
The reset test (benches/logic/reset_test.sv) holds rst_n low with the clock and every input
unknown, then random, releases it at a random point and counts outputs that are X or Z,
in 12 trials of 3000 clock edges each.

### Model records

The real-number model carries the records that are too long for CI. `make model-linearity`
converts full ramps on pixel 1, sweeps the photocurrent in quarter-code steps and bisects
each of the 256 code transitions to 0.001 LSB. DNL covers codes 1 to 254 and INL is taken
from the line through the first and last transitions. Transitions below the dark level are
reached with negative photocurrents, which the model takes as a pixel level above reset on
the first segment of its CDS table. `make model-spread` gives each element a decision-level
shift and a CDS gain error, drawn from normal distributions with a fixed seed (SPREAD_SEED)
and the sigmas of the model's parameter file, which the model bench reads from its
mismatch block run. Each element converts the codes bench's nine levels in its 24-code
windows, and its codes are fitted at their end points. `make model-array` puts a row of
128 elements, half dark and half bright, on one ground rail tapped at one end and sweeps
the rail's resistance between neighbours.

The records below were made at commit 84a3806 on model/params/tt.par (offset sigma
0.1167 LSB, gain sigma 0.000905), which `make model-params` generated for commit d56294b;
the model bench of the CI run at commit 4c416fc wrote the same four parameter files.

| Record | Figure |
|---|---|
| linearity, 3086 conversions | no missing code; worst DNL -0.0078 LSB (code 254); worst end-point INL 0.225 LSB (code 115); dark level at code 7 |
| spread, 1000 elements, drawn shift 0.1179 LSB sigma, gain error 0.000863 sigma | mid-scale code 128 on 999 elements and 127 on one (0.032 LSB sigma); code error after the end-point fit 0.177 LSB on average, 0.899 LSB at worst, none over 1.5 LSB |
| array, 128 elements | no code moved up to 1 ohm between neighbours, one code at 2 ohm; each decision level within 0.25 LSB up to 0.73 ohm |

The INL is the bow of the CDS table, which the model interpolates linearly between its
points. The code error of the typical element (0.143 LSB) is the same bow between the
nine levels, which sit at the centres of their codes; on the 58 elements over 0.5 LSB
the drawn gain error or shift moves the top level to code 235 or 237, and the end-point
fit tilts by a code.

### Run time

| Configuration | Wall time on 8 cores | CPU (user + system) |
|---|---|---|
| signoff/olapex.toml (SIGNOFF PASS) | 1094 s | 6052 s |
| signoff/pe_core.toml (SIGNOFF PASS) | 95 s | 363 s |
| the whole of .ci/run | 1197 s | not timed as a whole |

These are the times of the last full run, the CI run at commit 1a231f3, with nothing
else running on the machine; the whole run's wall time is from the command's start to
its end. Time by bench in the same run, from each run's first file to its last, one
thread a run, so about its CPU: model 2556 s (4 corners), main9 1070 s, frame 1063 s,
codes 574 s, supplystep 401 s, fpn 334 s (30 samples), compdelay 311 s, supply 228 s,
noise 191 s, flow 131 s, stability 45 s, and 121 s for the other seven benches together.
The model bench repeats the codes bench's transistor conversion and compdelay's runs at
each corner, because a bench takes no result from another, and adds its own block runs
of the CDS stage, four mismatch samples and the ground step. The model itself runs in
under a second. The run at commit 1133072 ran the same benches and gave the same code
error, noise, conversion, spread, delay, supply and step figures. It took 2767 s of wall
time and 13,626 s of CPU for signoff/olapex.toml, and most of its benches twice as long
as here (frame and supply about as long), so the same work differs by up to a factor of
two from one run on these machines to the next.

Against the aims, main9 takes 1070 s of CPU against 20 minutes, and the two
configurations take 6415 s against 2 hours. CI took 20 minutes on 8 cores, within its
30. On a 2-core machine the same work needs about 55 minutes at this run's speed, and
about 119 minutes, at CI's cut of 120 minutes, at the speed of the run at commit
1133072. The attempts on main9 are in the note "main9 over its CPU aim on the drawn
element"; the model bench is the largest share.

### Crossed corners

Each block's short benches ran once at the crossings that the specification's ranges
allow beyond the locked corners, outside CI, with `signoff sim` on the configuration
that `make crossed` writes (corners/crossed.head.toml ahead of signoff/olapex.toml):
slow and cold at 1.9 V, fast and hot at 1.7 V, and the passives (res and cap) at the
opposite extreme from the transistors. pe_core is the extracted element throughout. The
runs are at commit c1467d0, except the delay and two of the frames (ss_cold_hv,
ff_hot_lv), which ran at commit b742b2d on the same GDS, shape for shape, and the same
benches, and the stability rows, which ran at commit 6ab0019 (`scripts/crossed.sh
stability`). The CDS loop misses its 60 deg limit at ss_cold_rclow with 56.1 deg. No
other row failed, and the frame at ff_hot_rchigh (0.91 LSB) comes closest to its limit.

| Figure | Limit | ss_cold_hv | ff_hot_lv | ss_cold_rclow | ss_hot_rclow | ff_hot_rchigh |
|---|---|---|---|---|---|---|
| process, supply, temperature, res and cap | | ss, 1.9 V, -20 C, high | ff, 1.7 V, 85 C, low | ss, 1.7 V, -20 C, low | ss, 1.7 V, 85 C, low | ff, 1.9 V, 85 C, high |
| comparator decision delay (ns) | 25 | 15.4 | 14.7 | 13.6 | 15.8 | 16.7 |
| one frame: worst code error (LSB) | 1.5 | 0.57 | 0.24 | 0.24 | 0.49 | 0.91 |
| supply step shift (LSB) | 0.25 (own) | 0.068 | 0.125 | 0.124 | 0.139 | 0.070 |
| PD-node leakage (pA) | 1 (own) | 0.0032 | 0.28 | 0.0032 | 0.28 | 0.28 |
| CDS loop phase margin (deg) | 60 | 85.9 | 88.3 | 56.1 | 75.9 | 90.9 |
| auto-zero loop phase margin, worst stage (deg) | 60 | 90.4 | 87.9 | 72.7 | 80.0 | 96.6 |
| read-back loop phase margin (deg) | 60 (own) | 105.3 | 101.6 | 89.2 | 100.2 | 103.6 |
| ramp buffer phase margin (deg) | 60 | 73.5 | 77.5 | 73.4 | 76.5 | 77.4 |
| K1 gain in conversion (dB) | 35 to 46 (target) | 38.2 | 37.0 | 43.2 | 39.1 | 35.9 |
| bias core loop gain, peak (dB) | -3 (own) | -7.5 | -6.8 | -6.8 | -6.7 | -7.4 |
| bias line kick, ring (%) | 5 (own) | 0 | 0 | 0 | 0 | 0 |
| start-up (us) | 10 | 0 | 0 | 0 | 0 | 0 |
| ramp buffer settling (ns) | 35 | 5.97 | 5.86 | 5.19 | 5.50 | 6.94 |
| ramp buffer bend (LSB) | 0.1 (own, tt) | 0.004 | 0.043 | 0.017 | 0.052 | 0.030 |
| ramp buffer quiescent current (uA) | 600 (tt) | 294 | 471 | 404 | 511 | 339 |

On the schematic (pe_core's layout key left out, commit c1467d0), compdelay gave 12.8,
13.7, 16.0 and 11.8 ns at tt, ss_cold, ss_hot and ff_hot, and 11.8 to 13.9 ns at the five
crossed corners.

## Commands

Run the project's tests (the tests of the reports that the project's scripts make: code
error, model bench, model records, flow reports and plots, the layout rule check, the
model on known parameters, and the logic's directed testbench); this is the test command
that CI calls:

    make test

Convert the nine-level staircase on all four pixels at typical on the extracted element
and print the code table (about 28 minutes of CPU):

    make main9

Draw pe_core into build/layout/pe_core.gds with the klayout.db script layout/pe_core.py,
and render doc/pe_core_layout.png from it (the PNG is generated by layout/render.py, and
committed):

    make layout
    make layout-png

The sign-off's KLayout deck checks npc around poly licons only inside areaid:core, and
pe_core has none, so scripts/layout_rules.py checks the drawn cell for licon.15 (npc
encloses every poly licon by 0.1 um), lists each miss with its place and fails on any:

    make layout-rules

Generate the model's parameter files model/params/CORNER.par, one model bench a corner on
the extracted element (about 20 minutes of CPU a corner; the files are committed):

    make model-params

Run the logic's testbench around the real-number model and its reset test, as sign-off
runs them (the model's parameters from MODEL_PARAMS, model/params/tt.par by default):

    make logic-bench

Record the model's full-ramp linearity (build/model/linearity.csv), the spread of the
nine-level conversion over 1000 elements (build/model/spread.csv), and the code shift of
a row of 128 elements on a shared ground rail over a sweep of the rail's resistance
(build/model/array.csv), each in about a minute of CPU:

    make model-linearity
    make model-spread
    make model-array

Draw the datasheet's curves into doc/ with scripts/plots.py from a sign-off output
folder (default build/signoff/olapex/spec) and, for the supply current at other corners,
from `signoff sim ... --out` folders. The target installs matplotlib in a venv under
build/plots-venv. The PNGs are generated, and committed:

    make plots SIGNOFF_OUT=build/signoff/olapex/spec SUPPLY_RUNS="FOLDER ..."

Break each bench's measure in a copy of the project and check that its row is left
without a value (one patch a measure in tests/cases/known_answers/, about an hour of CPU,
of which the two patches of the model bench's block runs take 20 minutes):

    make known-answers

Run each block's short benches at the crossed corners of corners/crossed.head.toml,
outside CI (about an hour of CPU; output in build/crossed/):

    make crossed

Take the conversion logic through the kit's stock OpenROAD flow (sky130hd) into
build/flow, time the routed design at the slow and fast corners, and print its route
violations and worst setup and hold slack (about 5 minutes of CPU on 2 threads):

    make flow

CI (`.ci/run`) installs what it uses, builds the cosimulated logic, runs `make test`,
draws the layout and checks it for licon.15, runs `signoff run` on every configuration in
signoff/, printing the wall and CPU time of each, and then signoff/pending.

## Sign-off

The project needs `signoff`, the sign-off command installed on the design machines. Only
a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every
failed item stands in signoff/pending, which CI prints with its reasons.

- signoff/olapex.toml includes the locked limits in signoff/olapex.limits.toml and adds
  the cells, the benches and the project's own rows (readback_phase_margin,
  bias_core_loop, bias_line_ring, supply_step, ground_step, pd_leakage, buf_bend). Its
  planted circuit fault, tests/faults/crst_minimum_switch.patch, draws K1's auto-zero
  switch at the kit's minimum size in the schematic and the layout script, whose layout
  the fault's build redraws, and the auto-zero phase margin must fail on it.
- The command bench stability (scripts/stability_bench.py) splits A's and K1's output
  nodes in a copy of pe_core's netlist, extracted or schematic as signoff gives it, and
  reads the CDS loop in integration and each auto-zero loop there by voltage and current
  injection (benches/stability_element.sp). The read-back loop, A's gain and the ramp
  buffer's loop come from benches/stability.sp on the cells.
- The command bench model (scripts/model_bench.py) runs, at each corner, the block runs
  that give the real-number model its parameters (the CDS stage, four mismatch samples,
  the ground step, compdelay and bufstep), the transistor nine-level conversion and the
  model's, and prints model.agree_lsb beside stored_lsb, the worst difference between the
  model's stored level and the transistors'. The project's row model_buffer_tau bounds
  the buffer time constant that the model takes; its planted circuit fault,
  tests/faults/buffer_tail_quarter.patch, draws the buffer's tail at a quarter of its
  width, and that row must fail on it.
- The command bench logic (scripts/logic_bench.sh) builds the logic with the element's
  real-number model and prints both logic rows. Its planted logic fault,
  tests/faults/ramp_stops_short.patch, stops the ramp code one step before the window's
  last code, and the logic bench must fail on it.
- The command bench flow (flow/run.sh) takes conv_ctrl through the stock OpenROAD flow
  on sky130hd and prints its route violations and its worst setup and hold slack at the
  slow (ss_n40C_1v60) and fast (ff_n40C_1v95) Liberty corners with a 5% derate.
- signoff/pe_core.toml includes signoff/pe_core.limits.toml and signs the drawn element
  off on its own: DRC (KLayout and Magic), LVS, extraction and the comparator delay on
  the extracted netlist; its area is reported. Its planted layout fault,
  tests/faults/pixel_well_untied.patch, draws the followers' isolated p-well without
  its tap to COL, and LVS must fail on it.

Tools used: ngspice 45 with XSPICE d_cosim, Icarus Verilog 13, KLayout's Python module,
Magic and Netgen (through signoff), the OpenROAD flow scripts with Yosys and OpenROAD for
the logic, Python 3 with pytest, GNU make, and the SKY130 PDK (sky130_fd_pr models,
sky130_fd_sc_hd cells).
