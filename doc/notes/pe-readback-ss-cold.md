# Read-back wrong at ss_cold

At ss_cold the codes bench read Y between 0.77 and 1.04 V for levels that belonged near
0.85 V, and Y rang with a 50 ns period through read-back, so levels 5 to 7 converted 30
to 60 codes off (codes bench, ss_cold, max error 5.75 LSB). The standard nfet and pfet
transmission gate is about 750 kohm near 0.9 V at 1.7 V and -20 C, which left the loop of
A, C_S and C with K1 in auto-zero too slow to settle. The bottom-plate and Y switches are
now lvt transmission gates (pfet L = 0.35 um). Only bottom plates and Y sit on them, so
their off current does no harm. The same bench then gave 0.62 LSB at ss_cold.
