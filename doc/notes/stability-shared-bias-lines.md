# Loop margins read over 400 deg

With bias_gen in place of bench currents, the stability bench printed cds_pm_deg 475 and
az_pm_deg 471 at tt. The three element loops were driven at once and share the bias
lines, so each reading held the others' injections. Driven alone, A's loop gain still
peaks by about 25 dB near 210 kHz, because A's output reaches its own cascode gate lines
(VCP, VCN) through the cascodes' gate-drain capacitance and returns through bias_gen. The
phase turns about 180 deg between sweep points across the peak and was unwrapped the
wrong way. Each loop is now driven alone and each margin is brought into -180 to 180 deg.
A scratch run with 50 pF on every bias line removed the peak and moved no margin by more
than 0.3 deg. Bypass capacitance on VCP and VCN would remove the peak in the element too,
and is not yet in bias_gen.
