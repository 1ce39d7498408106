# Every pixel selected at the operating point

d_cosim outputs read 0 until the logic first runs, so the operating point saw SELN = 0 on
all four pixels. The cosimulation wrapper now sends select active high and an inverting
bridge turns it back into SELN, so the operating point matches reset.
