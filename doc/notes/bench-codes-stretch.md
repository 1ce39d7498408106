# Code error over its stretch limit on the drawn element

The code-error row (nine levels on pixel 1 in 24-code windows, end-point fit) has a
stretch limit of 0.75 LSB. On the schematic it read 0.24 LSB at every corner. On the
extracted element its worst corner reads 0.8 to 0.9 LSB, while the row's 1.5 LSB limit
holds with room.

The CDS outputs themselves lie within 0.05 LSB of a straight line at every corner; the
rest is the codes' rounding. With code = floor(v) and v linear in the level, the fit's
error at level i is the fractional part of v(i) less the straight line between the
fractional parts at the two ends. It is near zero while no level's fractional part
wraps past a code edge between the first level and the last, and near 1 where one does.
The extracted element's gain is 5 % below the schematic's, so the levels placed on the
schematic's typical transfer no longer sat at code centres; and the four corners'
gains differ by up to 2.1 codes over the span of the nine levels (214.6 codes at ff_hot
to 216.7 at ss_cold), so some corner wraps wherever the levels sit.

Attempts, each run with `signoff sim signoff/olapex.toml codes` at the four corners
(worst corner in bold):

| Levels | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| 1. the schematic's, 0.3 code below the centres of codes 20 to 236 (sign-off at d167a45) | 0.6167 | 0.6954 | **0.9138** | 0.7256 |
| 2. at the centres of codes 20 to 236 on the extracted typical transfer | 0.1876 | **0.8933** | 0.1876 | 0.4494 |
| 3. as 2, 0.32 code lower, placed from the corners' offsets and gains read from run 2 | 0.7892 | 0.7892 | 0.805 | **0.8052** |

In run 3 the first level at tt landed 0.002 code below an edge: the offsets read from
run 2 were known to only a few hundredths of a code, and they move by as much with the
level. Run 2 at reltol 1e-3 flipped the seventh code at ss_cold (0.8022 LSB), so the
codes bench stays at 1e-4.

The bench keeps the levels of run 3, the best worst-corner figure, and the stretch row
is listed as unmet. A bench that shows the converter's own linearity would place more
levels (or dither them over a code) rather than nine fixed ones; that is the model's
256-code linearity, which the real-number model is to carry.

## After the shield on X and the ground-tracking bias

With X drawn between VREF and a grounded track and the bias sinks in moderate inversion,
the element's transfer moved (76.8 codes a nanoampere at tt where it was 75.0), and the
levels of run 3 gave 0.65, 0.69, 0.54 and 0.71 LSB at tt, ss_cold, ss_hot and ff_hot
(codes bench at commit ddc2a02). Those levels had been placed with the corners in view,
so they were placed again once, at the centres of codes 20 to 236 on the drawn element's
typical transfer alone (its Y at read-back, compdelay's offset and bufstep's buffer
offset, at tt), with code 0 of the ramp moved to 0.4925 V:

| Levels | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| 4. at the centres of codes 20 to 236 on the typical transfer (commit 715698c) | 0.1433 | 0.1433 | 0.1433 | **0.8970** |

At ff_hot the comparator decides 5.7 codes above the stored level where it decides 4.0
at tt. The first level then lies about 0.2 code above the edge of code 23 and the second
at the edge of code 50, which it misses by one, so the end-point fit tilts by almost one
code. The bench keeps these levels, because levels
placed with the corners in view would suit the corners rather than the element.
