# A's gain low at the top of its range at ss_hot

With lvt loads of W = 4 um at 5 uA, A's open-loop gain at Y = 1.13 V was 45.9 dB at
ss_hot (53.4 dB at tt), against 56.9 dB in mid-range, because the pfet cascode reached
its knee: the replica leaves 0.25 to 0.29 V on the source device, and the cascode's
saturation voltage at that density was close to what remained above 1.13 V at 1.7 V.
Scratch DC sweeps of A with its replica at each locked corner, for load widths of 4, 6 and
8 um and replica resistors of 30 to 50 kohm, gave the best result at W = 8 um (nf = 2) with
the 50 kohm resistor: 56.3 dB at the top at ss_hot and 59.5 dB at ff_hot, where a smaller
resistor left the source device in triode at ff_hot. The loads of A, K2 and the replica
are now W = 8 um, and K1's W = 16 um at its 10 uA. With A's larger input of the noise
revision the stability bench prints 58.2, 61.1 and 53.9 dB at Y = 0.49, 0.8 and 1.13 V at
ss_hot.
