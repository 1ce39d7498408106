ramp buffer quiescent current with its bias branches

* the buffer has its own supply, so iq holds its reference branch as well
vbuf vbufsup 0 {vdd}
vbias vbiassup 0 {vdd}
xbias vbiassup 0 vcn vbn ibuf bias_gen
xbuffer vbufsup 0 in out ibuf ramp_buffer
cload out 0 4p
.include $ROOT/benches/ramp.inc
vcode code 0 128
bdac dac 0 v = {ramp_zero} + {ramp_lsb}*v(code)
rdac dac in 1k

cvcn vcn 0 0.5p
cvbn vbn 0 0.5p

.control
* worst over the ramp range
dc vcode 0 256 128
let iq_ua=vecmax(-i(vbuf))*1e6
let bias_ua=vecmax(-i(vbias))*1e6
print iq_ua bias_ua
.endc
.end
