ramp buffer quiescent current with its bias branches

* the buffer has its own supply, so iq holds its reference branch as well
vbuf vbufsup 0 {vdd}
vbias vbiassup 0 {vdd}
xbias vbiassup 0 vcn vbn ibuf bias_gen
xbuffer vbufsup 0 in out ibuf ramp_buffer
cload out 0 4p
vdac dac 0 0.81
rdac dac in 1k

cvcn vcn 0 0.5p
cvbn vbn 0 0.5p

.control
* worst over the ramp range
dc vdac 0.49 1.13 0.32
let iq_ua=vecmax(-i(vbuf))*1e6
let bias_ua=vecmax(-i(vbias))*1e6
print iq_ua bias_ua
.endc
.end
