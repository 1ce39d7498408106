# Frame measures failed after a correct run

A frame deck with a .control block holding `run` was simulated twice by ngspice in batch
mode. The second run found the cosimulated logic already finished, printed mismatched
d_cosim port counts and failed every measure. Decks now use .save and no .control block.
