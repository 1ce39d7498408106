# Bias start-up slow at ss_cold

The 1 ms supply ramp took 8.9 us to bring the reference within 2% at ss_cold, close to
the 10 us limit. The pfet threshold there is 1.0 to 1.25 V, so the core's nfet stayed near
triode until VDD passed about 1.55 V. Widening the core pfets to W/L = 6 lowered their
Vsg, and the core now settles before the supply reaches 90% (startup bench, ss_cold).
