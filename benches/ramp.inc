* ramp span at the buffer's input: code n at ramp_zero + n ramp_lsb
.param ramp_zero=0.49 ramp_lsb=2.5m
