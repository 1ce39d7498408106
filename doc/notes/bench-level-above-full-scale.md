# Frame error of 12 LSB at typical

The first frame put its top level at 3.4 nA, which gave a CDS output of 1.172 V, above
the ramp's top code (1.1275 V), so it read 255 and the end-point fit missed the middle
levels by 12 LSB. The CDS output is about 0.501 V + 0.197 V/nA at tt. The levels now sit
near the centres of codes 15, 90, 165 and 240.
