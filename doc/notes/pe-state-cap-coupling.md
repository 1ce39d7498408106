# State capacitor plates coupled to moving nets

The first sign-off of the drawn element (commit 06be1f5) failed the frame row at ss_cold:
1.5736 LSB against 1.5. The four CDS outputs of that frame, in codes, were 13.99, 84.92,
157.23 and 228.54, so pixel 2 lay 0.83 LSB below the line through pixels 1 and 4; on the
schematic the same frame lay 0.30 LSB below it, and the codes' rounding added the rest.

With all four photocurrents equal (1.0844 nA, then 2.981 nA), the four CDS outputs of
the extracted element spread over 2.3 mV (0.9 LSB): pixel 2 read 1.05 to 1.40 mV below
pixel 1, pixel 3 1.0 to 1.3 mV above it. With every extracted capacitance from X1..X4 and
B1..B4 to a net other than VSS, VDD and the unit's own other plate taken out of the
netlist, the spread fell to 0.25 mV. With only the couplings between the four units'
plates taken out, it stayed at 2.3 mV.

Cause: X(i) holds the charge of C_S(i) from t1 until the comparator samples at the end of
read-back, and over that time Z (auto-zeroed by CRST), C's bottom plate (COL, then Y) and
RAMP (code 255) all move. A coupling Cc from X(i) to such a net moves that pixel's level
by Cc dV / C_S, about 1 mV for 0.6 fF and 0.35 V. The drawing routed Z up the gap beside
C_S1 and next to X2 (X1 to Z 1.15 fF, X2 to Z 1.73 fF), took X3 under C's edge (X3 to
Z 1.02 fF, to C's bottom plate 0.51 fF), and ran X2's channel track beside RAMP's
(0.61 fF); X4 had none of these.

Fix (layout/pe_core.py): C_S2, C_S3 and C_S4 leave the array through the outer gaps,
beside dummies and the frame only, with each X on met4 over the frame to a via outside
it and each B on met2 in the gap; a met2 VSS line under each side of the frame parts the
B lanes from the X lanes. Z and C's bottom plate go up the gap right of C between two
grounded met4 lines. A grounded track parts the plates' channel tracks from RAMP's, and
the X3 track sits between the B tracks so that no X track runs beside its own B track.

Extracted with `signoff run signoff/pe_core.toml --only drawn` before and after (fF):

| Coupling | X1 | X2 | X3 | X4 |
|---|---|---|---|---|
| to Z, before | 1.15 | 1.73 | 1.02 | 0 |
| to Z, after | 0.31 | 0.06 | 0.27 | 0.27 |
| to C's bottom plate and RAMP, before | 0.02 | 0.83 | 0.51 | 0 |
| to C's bottom plate and RAMP, after | 0.02 | 0.07 | 0.02 | 0.02 |
| to its own B beside the MIM, before | 9.41 | 9.99 | 9.77 | 9.85 |
| to its own B beside the MIM, after | 9.38 | 9.44 | 9.47 | 9.45 |

The last row adds to C_S(i) and so sets each pixel's gain: a spread of 0.58 fF is 0.28 %,
or 0.7 LSB at full scale, and 0.09 fF now. Two intermediate drawings showed it: with B3
run under X3 along the bottom gap, X3's pair read 11.05 fF, and with B4 and X4 in
neighbouring lanes with nothing between, X4's read 10.02 fF.

frame on the extracted element after the fix, `signoff sim signoff/olapex.toml frame`
at each corner:

| Corner | Before (LSB) | After (LSB) |
|---|---|---|
| tt | 1.2392 | 0.4264 |
| ss_cold | 1.5736 | 0.4918 |
| ss_hot | not run | 0.4264 |
| ff_hot | not run | 0.8244 |
