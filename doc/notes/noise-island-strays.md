# Noise estimate from the drawn element's own islands

The noise bench refers the charge that each sampled phase leaves on a floating island to
the CDS output. It used to write that charge from the voltages across C and C_S and add
the strays of the X and Z islands as typed fractions of 200 fF (kx = 0.08, kz = 0.035).
The drawn element holds far more than that, and not only to ground, so the bench now
takes the charge from the element itself.

## Method

In each sampled phase the element's own switch is held off through its phase input, and
a bench copy of that switch closes the island through a charge sense, a 0 V source whose
current a current-controlled source integrates on 200 fF. The charge that flows through
the switch is the island's charge, so every capacitance on the island is counted at the
operating point (the MIM units, the wiring of the extracted netlist, gates and
junctions), on whichever netlist the bench is given. The copies have no junction areas,
because the switch held off keeps its own diffusions on both nodes.

| Phase | Island | Held off | Bench copy | Referred to |
|---|---|---|---|---|
| AZ (tick 12) | X, X1 and Z | AZ | nfet_01v8, W = 0.42 um, L = 0.15 um, X to Y | Y, through C_S |
| hold (tick 94) | X1 | WR1 | nfet_01v8, W = 0.42 um, L = 0.15 um, X1 to X, and WR1's Y-side gate, B1 to YS | Y, through C_S |
| CRST (tick 105) | Z | CRST | nfet_01v8_lvt, W = 1.26 um, L = 0.3 um, Z to k1out | the ramp, through C |
| conversion | none | | | the ramp, through K1's gain from the ramp |

The sensed charge is divided by the capacitance of the capacitor unit at the corner,
which the same run reads from a bench copy of the unit (sky130_fd_pr__cap_mim_m3_1,
9.85 um x 9.85 um) charged through the same sense. The unit reads 200.0 fF at tt,
227.3 fF at ss_cold and ss_hot (cap high) and 174.6 fF at ff_hot (cap low). This keeps
the referral of the earlier bench, whose voltages across C and C_S were the MIM charge
over the unit's own capacitance. The referral leaves out the wiring in parallel with C
(9.8 fF from Z to C's bottom plate) and with C_S (9.4 fF from X1 to B1), which
overstates the CRST and hold terms by about 5%.

Each check below voids the run (no figure printed) when it fails. The planted bugs
noise-charge (the sense integrates on 100 fF) and noise-capacitance (every capacitance
read doubled) each left the row unmeasured in a scratch copy at commit 0661ef5, as did
noise-scale (every noise integral doubled).

| Check | Known answer | Tolerance |
|---|---|---|
| 100 kohm charging 50 fF through the sense | charge sqrt(kT x 50 fF) | 2% |
| ideal 150 fF charged by 1 V AC through the sense | 150 fF | 1% |

The operating point of the four phases together took gmin stepping, about 15 s on this
machine, once for each of the bench's fourteen analyses. Guesses at the trip points of A
and K1 let it converge directly in about 50 iterations, and a gmin of 5e-12 does the same
at ss_cold, where the inner nodes of the disabled stages float. With both it converges
directly at every corner of the extracted element. The guesses left every node of a
scratch run at tt within 7 uV of its value without them, and the gmin moved no figure by
more than 0.1% against the runs of commit 09892c6, which had the default. On the
schematic the ff_hot run still takes gmin stepping, which costs time only.

## Results

All runs below are `signoff sim signoff/olapex.toml noise --corner CORNER`, on the
extracted element unless marked. The typed constants are the bench at commit 09387c5,
and the drawn islands are the bench at commit 0661ef5. Terms are in mV rms.

| Corner | Bench | AZ | hold | CRST | K1 | lines | cds_mv |
|---|---|---|---|---|---|---|---|
| tt | typed constants | 0.308 | 0.241 | 0.260 | 0.178 | 0.052 | 0.505 |
| tt | drawn islands | 0.360 | 0.250 | 0.286 | 0.178 | 0.057 | 0.556 |
| ss_cold | typed constants | 0.248 | 0.189 | 0.255 | 0.153 | 0.040 | 0.433 |
| ss_cold | drawn islands | 0.282 | 0.196 | 0.276 | 0.153 | 0.044 | 0.468 |
| ss_hot | typed constants | 0.312 | 0.240 | 0.276 | 0.182 | 0.040 | 0.516 |
| ss_hot | drawn islands | 0.356 | 0.248 | 0.300 | 0.182 | 0.043 | 0.560 |
| ff_hot | typed constants | 0.363 | 0.289 | 0.296 | 0.205 | 0.059 | 0.590 |
| ff_hot | drawn islands | 0.434 | 0.301 | 0.331 | 0.205 | 0.066 | 0.659 |

The drawn islands on the schematic (`--schematic`, commit 0661ef5) give 0.528, 0.450,
0.536 and 0.624 mV at tt, ss_cold, ss_hot and ff_hot. With kx = 0.2 and kz = 0.12 typed
into the bench of commit 09387c5 (a scratch copy), ff_hot gave 0.610 mV.

The AZ term grew most, because the AZ island is X, X1 and Z together. It carries the
wiring of all three (in the extracted netlist 19.4 fF on X, 25.4 fF on Z of which 9.8 fF
goes to C's bottom plate, and 13.6 fF on X1 of which 9.4 fF goes to B1) and the gates of
A and K1, where kx stood for X alone. On the schematic, which has no wiring, the drawn
islands already give more than the typed constants did on the extracted element, and
the extracted wiring adds 0.02 to 0.04 mV to the total.

A first version of the sense (commit 09892c6) divided the charge by 200 fF at every
corner and gave 0.556, 0.525, 0.629 and 0.584 mV. The unit is 14% larger at the cap-high
corners and 13% smaller at ff_hot, so that version overstated ss_cold and ss_hot and
understated ff_hot.

The stretch limit of 0.6 mV is now missed at ff_hot, by 0.059 mV, on the extracted
element and on the schematic. No design change has been tried for it yet.

## Run time

CPU of each `signoff sim` run (user time), with the machine shared by other work in both
cases.

| Corner | typed constants, commit 09387c5 | drawn islands, commit 0661ef5 |
|---|---|---|
| tt | 209 s | 77 s |
| ss_cold | 177 s | 63 s |
| ss_hot | 172 s | 74 s |
| ff_hot | 140 s | 53 s |
