fpn: decision level at the element's ramp input for one mismatch sample

.include $ROOT/benches/pe_phases.inc
.include $ROOT/benches/pe_bias_stub.inc

* mismatch on: each sample draws its own devices
.param mc_mm_switch=1

.param iph=1.8n
.param hold=1.1275 slope=0.125m

vdd vdd 0 {vdd}
xbias vdd 0 vbp vcp vcn vcp1 vcn1 vbn pe_bias_stub
cvbp vbp 0 0.5p
cvcp vcp 0 0.5p
cvcn vcn 0 0.5p
cvcp1 vcp1 0 0.5p
cvcn1 vcn1 0 0.5p
cvbn vbn 0 0.5p

xdut vdd 0 pd1 pd2 pd3 pd4 rstn1 rstn2 rstn3 rstn4 seln1 seln2 seln3 seln4
+ acq az ref wr1 wr2 wr3 wr4 ena rd crst conv enk comp vref ramp vbp vcp vcn vcp1 vcn1 vbn eoc
+ pe_core

* photodiodes, pixel 1 at mid-scale
ipd1 pd1 0 {iph}
cpd1 pd1 0 20f
cpd2 pd2 0 20f
cpd3 pd3 0 20f
cpd4 pd4 0 20f

vrefsrc vrefs 0 0.5
rref vrefs vref 1k
cref vref 0 0.5p

* ramp held through read-back, then falling 0.05 LSB a tick from tick 108
vramp rampsrc 0 pwl(0 {hold} {tk(108)} {hold} {tk(400)} {hold-292*slope})
rramp rampsrc ramp 200
cramp ramp 0 4p

xload eoc 0 0 vdd vdd eocload sky130_fd_sc_hd__buf_2

.control
save v(ramp) v(eoc) v(xdut.y)
let half = 0.5*@vdd[dc]
let tick = 50n
let start = 200n
let tread = start + 105*tick
let tsample = start + 104.5*tick
let tarm = start + 96*tick
let tmove = start + 109*tick
let tstop = start + 240*tick

* stored level as read back on Y
tran 0.5n $&tread
meas tran vs find v(xdut.y) at=$&tsample
let hold2 = vs + 3*2.5m
alterparam hold=$&hold2
reset

* fine ramp from 3 LSB above the read-back level
tran 0.5n $&tstop
meas tran eocmin min v(eoc) from=$&tarm to=$&tmove
meas tran tdecide when v(eoc)=$&half fall=1
meas tran level find v(ramp) at=$&tdecide
let level_lsb = level/2.5m
let early_eoc = eocmin lt half
echo "level_lsb = $&level_lsb"
echo "early_eoc = $&early_eoc"
.endc

.end
