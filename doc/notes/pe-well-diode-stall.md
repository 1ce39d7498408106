# Transient stalled at pixel reset

With the kit's p-well to deep n-well diode model on COL, the transient stopped with
"timestep too small" at the first reset. The junction is now a fixed 12 fF capacitor from
COL to VDD, its capacitance at 1 V of reverse bias. Its leakage is not modelled.
