# Noise bench built from sub-blocks was not judged

The first noise bench built each phase from dcinv, switch and pixel subcircuits, so the
only listed cell it held was bias_gen and signoff refused to judge the pe_core row with it.
Every phase is now a real pe_core instance held at static gate levels, with its floating
nodes (X, Z, PD1) given their operating point through 1e9 H inductors to inner nets. In
the conversion phase COMP is held low, because with COMP high the static latch settles
crossed and turns K1 off.
