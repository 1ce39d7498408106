# K1's auto-zero loop at 40 deg

Doubling K1's current for the decision delay raised its auto-zero loop's crossover to
about 500 MHz, where the minimum CRST switch with the top plate of C is a second pole.
The margin fell to 40 deg at ss_cold (stability bench). Tried on a copy of that run:
the minimum standard device at W = 0.84, 1.26 and 1.68 um gave 73, 69 and 74 deg after
the bench's other fixes, and an lvt device of W = 0.84 um gave 76 deg. CRST is now the
lvt device of W = 0.84 um, whose injection is about that of a standard 1.26 um device.
Its gate sits at least 0.2 V below both ends while it is off, and its leakage at ff_hot
is no more than the minimum standard device's (scratch operating point).
