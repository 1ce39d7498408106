# Noise estimate over the stretch limit

The noise bench gave 0.716 mV rms at tt and 0.808 mV at ff_hot against the 0.6 mV
stretch limit (noise bench, schematic). The plan's budget held thermal terms only, and
two terms it left out dominated: the bias lines carried the noise of bias_gen's core
devices into every 5 uA load (0.41 mV at tt), and A's input device (W = 2 um, L = 0.3 um)
was mostly flicker noise (0.28 of its 0.33 mV).

Attempts, each on a scratch copy of the noise bench's run deck with the device names of
the revised stages:

1. Load bias made in the element from its own supply, no pfet lines from bias_gen: 0.632 mV
   at tt. The generator's remaining lines, VCN and VBN, still gave 0.256 mV.
2. A triode lvt device of about 1 Mohm and 8 pF on each of VCN and VBN in bias_gen: the
   lines' term fell to 0.044 mV and the total to 0.585 mV at tt. The sampled noise of A at
   auto-zero was then 0.36 mV, 0.31 mV of it from A's input device.
3. A's input device at W = 4, 6 and 8 um (L = 0.5, 0.6 and 0.5 um): 0.525, 0.509 and 0.501
   mV at tt. W = 6 um, L = 0.6 um was kept, with K2's small input split off so that K1's
   output is not loaded. With the wider loads of the same revision the estimate is 0.510 mV
   at tt and 0.597 mV at ff_hot.
