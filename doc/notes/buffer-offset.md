# Ramp buffer offset too large

The first ramp buffer had about 4.5 mV offset sigma (12 fixed-seed tt_mm samples in a
scratch run), because the native nfet's threshold mismatch is large. The pair area was
quadrupled, which took the phase margin to 66 deg because the larger mirror's gate
capacitance set the second pole. The mirror went back to L = 1 um. The buffer now shows
about 1.0 mV sigma and 73.5 deg worst phase margin. Being one pair, its offset is the same
along the whole ramp.
