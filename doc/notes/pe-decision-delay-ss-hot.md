# Decision delay over 25 ns at ss_hot

The first sizes gave about 30 ns at ss_hot, and 27 ns after a first change. K1's fully-on
nfet cascode loaded K1's output with its channel, and the CONV switch with C added about
2 ns to every ramp step. The nfet cascode went to W = 1 um and L = 0.5 um, the input
device to L = 0.3 um, K2's pfet enable is driven from the EOC gate instead of K1's output,
and the CONV switch is W = 2 um. compdelay now gives 24.3 ns at ss_hot. The cost is A's
gain at the bottom of its range, 58 dB at ss_hot at Y = 0.49 V.
