* ramp span at the buffer's input: code n at ramp_zero + n ramp_lsb
* a dark pixel's stored level lies 1.1 LSB below to 1.7 LSB above VREF, and the comparator
* decides 2.6 to 5.7 LSB above it, lowest at ss_cold; code 0 is placed so that dark sits in
* code 4 there (codes bench and compdelay on the extracted element, commit ddc2a02)
.param ramp_zero=0.4925 ramp_lsb=2.5m
