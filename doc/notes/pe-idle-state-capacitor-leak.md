# Low-end compression at ff_hot

The codes bench at ff_hot gave 1.75 LSB, because its lowest level read about 1.3 LSB
high against the others, while tt and ss_hot stayed under 0.9 LSB. The CDS gain of that
level was 1.25 where it should be 1. The idle state capacitors (C_S2 to C_S4 while pixel 1
converts) floated, and leakage through their lvt bottom-plate gates pulled their bottom
plates toward VDD until their X plates sat 50 to 150 mV below ground. Their X-side nfet
switches then conducted from X with about 0.1 V of gate drive, by an amount that followed
the signal on Y.

Tried on a copy of the ff_hot run, each over the first two levels: a slow reset edge
(PD overshoot 87 mV to 24 mV) and an L = 1 um auto-zero switch changed nothing, and
L = 1 um X-side switches changed nothing. Opening the idle X-side switches ideally
restored a CDS gain of 0.999.

Each C_S now has two nfet switches to VREF, closed while its pixel is held in reset and
its WR is low, so an idle C_S sits at VREF on both plates. The same run then gave a CDS
gain of 1.004 and 0.9996 for the two levels.
