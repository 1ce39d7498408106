# Loop gain scattered above 1 MHz

With 1 F for the injection capacitors and the copies' AC grounds, and the sweep up to
10 GHz, the CDS loop at tt read 59 dB at 60 MHz and 0 dB at 125 MHz alternately, and the
margins came out as 360 or -2160 deg (stability bench, tt and ss_cold). The admittance
of 1 F at 10 GHz is about 1e15 times that of the femtofarad nodes, beyond what the
solver resolves. The injection capacitors are now 1 uF, the AC grounds 10 nF, and the
sweep ends at 3 GHz, above every crossover (the highest is K1's auto-zero loop near
600 MHz). The curves are smooth again and the tt margins equal the earlier run within
0.01 deg.
