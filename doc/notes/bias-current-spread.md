# Element bias currents move with corner

The constant-gm reference holds the gm of an nfet at its density within -13% and +8%, but
its current rises with temperature and falls with the resistor corner. The element's
stage currents are therefore 3.8 uA at ss_cold and 7.0 uA at ff_hot for 5 uA at tt.
Two compensations were tried. A resistor across the core diode made the temperature drift
worse (+55%) and a small value lost the operating point. A separate Vgs/R current summed
in moved ff_hot only from +37% to +25%, since the resistor corner dominates, and the pfet
threshold left no headroom for the extra loop. The plain constant-gm core was kept,
because the comparator's slowest corner, ss_hot, is then near nominal.
