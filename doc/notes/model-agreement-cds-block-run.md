# Model agreement with the CDS stage from its own block run

The model bench takes the pixel's capacitance, the exposure and the CDS transfer from a
block run of their own (benches/model/cds.sp), at seven photocurrents half-way between the
codes bench's levels, with dark below the first and half a step above the last. The
transistor nine-level run only compares. At tt the row model_agreement then reads
0.598 LSB against its limit of 0.3, because the model converts the first level to code 20
where the transistors give 19.

That level lies on a code edge. Its threshold on the transistors (Y at read-back plus the
comparator's offset from compdelay) is 0.540232 V, and the model's ramp at code 20 is
0.540236 V, 4 uV or 0.0016 LSB above it. For the first code to agree, the model's stored
level must come within 4 uV of the transistors' Y, together with the comparator's offset
and the ramp's level. The block runs resolve the stored level to a few hundredths of an
LSB, so the row at tt turns on which side of the edge their error falls.

The stored level below is the model's level less the transistors' Y at read-back, worst of
the nine levels by magnitude (model.stored_lsb), with level 0's own difference. Attempts 1
and 2 were run whole with `signoff sim signoff/olapex.toml model --corner tt`, attempt 2
being the bench of the commit that adds this note. The first row and attempt 3 were block
runs alone, with the model compared against the nine-level run of attempt 1, which the
block run does not change.

| Attempt | Stored level, worst (LSB) | Level 0 (LSB) | agree_lsb at tt |
|---|---|---|---|
| eight elements on one pair of bias lines and one set of phase buffers | 0.61 | -0.56 | not run |
| 1. each element with its own bias generator, the phase buffers shared | 0.062 | +0.062 | 0.598 |
| 2. as 1, each element with its own phase buffers, as the codes bench drives one element | 0.059 | +0.041 | 0.598 |
| 3. as 2, with trtol 1, which ngspice takes in the codes bench for its XSPICE devices | 0.067 | +0.037 | 0.598 |

On shared bias lines the eight elements' kicks moved VBN by 1.4 mV and their Y by 1.5 mV,
so each element now has its own generator. The shared phase buffers, which drive eight
elements, put Y 0.1 to 0.17 LSB high at ss_hot (agree_lsb 0.248, stored level 0.171);
with a buffer for each element the same corner reads 0.113 and 0.106. trtol 1 took 30%
more CPU and changed nothing, so it was not kept. Moving the lowest point from dark to
0.053 nA changed level 0 by 0.007 LSB at ss_hot, so the transfer is not curved there.

Level 0 reads 0.03 to 0.1 LSB higher on the model than the trend of the other levels at
every corner. It is the codes run's first conversion; the cause was not found.

The bench keeps attempt 2. At the other corners it gave the following, with ss_hot and
ff_hot run at commit 83da7ad and ss_cold at commit be71401, whose CDS run is the same:

| Corner | Stored level, worst (LSB) | Level 0 (LSB) | Codes that differ | agree_lsb |
|---|---|---|---|---|
| tt | 0.059 | +0.041 | level 0 (20 for 19) | 0.598 |
| ss_cold | 0.101 | +0.101 | level 0 (17 for 16) | 0.598 |
| ss_hot | 0.106 | +0.106 | level 5 (153 for 152) | 0.113 |
| ff_hot | 0.073 | +0.033 | none | 0 |

model_agreement stays unmet at tt and ss_cold with 0.598 LSB, the best figure of the three
attempts, each time on the first level. ss_hot and ff_hot meet it.

## After the levels were placed again

The codes bench's nine levels now sit at the centres of their codes on the drawn
element's typical transfer (note "Code error over its stretch limit on the drawn
element", run 4). With the same model bench, model_agreement reads 0 at every corner, and
the model's stored levels lie within 0.108, 0.100, 0.110 and 0.143 LSB of the
transistors' Y at tt, ss_cold, ss_hot and ff_hot (`signoff sim signoff/olapex.toml model
--corner CORNER` at commit 74acde9). At ff_hot, where the first two levels lie within a
quarter of a code of a code edge on the transistors, the model converts both to the same
codes.
