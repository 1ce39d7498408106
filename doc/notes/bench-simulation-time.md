# Conversion benches too slow for the time-out

The first frame run took 430 s of CPU for 73.5 us at tt, which puts main9 near 64
minutes. KLU halved it (201 s for the same frame), so the conversion decks set
`.option klu`. The noise bench must not, because KLU breaks .noise. A step of 10 ns in
.tran keeps ngspice's largest step from being capped at 1 ns, which doubles the time of
the cosimulated logic.
