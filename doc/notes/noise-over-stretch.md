# Noise estimate over the stretch limit

The noise bench gives 0.716 mV rms at tt and 0.808 mV at ff_hot against the 0.6 mV
stretch limit (noise bench, schematic). The plan's budget holds thermal terms only. Two
terms it leaves out dominate. The bias lines carry the noise of bias_gen's core devices
into every 5 uA load (0.41 mV at tt), and A's input device (W = 2 um, L = 0.3 um) is mostly
flicker noise (0.28 of its 0.33 mV). Filtering VBP and VCP in bias_gen and a larger input
device for A and K1 are the next steps. Neither has been tried.
