# Column-sink mirror gave a fifth of its current

A pfet_01v8 mirror of W = 0.42 um and L = 6 um, fed from the reference core's L = 2 um
gate, gave 0.18 uA where 1 uA was meant. The pfet threshold rises with L and at narrow W,
so the two devices did not share a threshold. Every mirror in bias_gen now keeps its
master's L and scales only W.
