# Codes halved in a scratch run

A 1 kohm load on RAMPIN formed a divider with the ramp model's 1 kohm source. The buffer
input is capacitive, and no deck may put a resistive load on RAMPIN.
