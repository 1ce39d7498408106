# Decision level follows the element's ground

A 20 mV step on the element's VSS alone, the generator and ramp buffer on their own
ground, moves the decision level by 4.4 to 4.6 LSB at tt (supplystep bench). K1's
threshold is set by its nfet input against the element's own VSS, while the ramp is
referred to the buffer's ground. The load current comes from VBN, which is referred to the
generator's ground, and falls with the step, which gives back about 0.4 of it. This is the
nature of the single-ended inverter comparator of the published element and was not
changed. The supplystep bench prints the shift (ground_shift_lsb), and the datasheet
states the sensitivity of about 0.23 LSB for each millivolt of ground difference between an
element and the ramp buffer that changes after K1's auto-zero, which the array's ground
network must hold.
