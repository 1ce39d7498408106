fpn: decision level at the element's ramp input for one mismatch sample

.include $ROOT/benches/pe_phases.inc

* mismatch on: each sample draws its own devices
.param mc_mm_switch=1

.param iph=1.8n
.include $ROOT/benches/ramp.inc
.param top={ramp_zero + 255*ramp_lsb} lead=15m slope=0.125m

vdd vdd 0 {vdd}

* bias generator, its buffer reference loaded by a copy of the buffer's diode
vdda vdda 0 {vdd}
.include $ROOT/benches/bias_lines.inc
xbufref ibuf ibuf vdda vdda sky130_fd_pr__pfet_01v8 W=16 L=2 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16

xdut vdd 0 pd1 pd2 pd3 pd4 rstn1 rstn2 rstn3 rstn4 seln1 seln2 seln3 seln4
+ acq az ref wr1 wr2 wr3 wr4 ena rd crst conv enk comp vref ramp vcn vbn eoc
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

* read-back level held by the bench
* a copy of Y charges an ideal hold node until half a tick before CRST opens; the copy
* draws nothing from Y
vtrack track 0 pwl(0 1 {tk(104.5)} 1 {tk(104.5)+100p} 0)
bhold 0 held i = v(track)*1m*(v(xdut.y) - v(held))
chold held 0 1p
rhold held 0 1T

* ramp at the top code through acquisition, 6 LSB above the held level from read-back,
* then falling 0.05 LSB a tick from tick 108
* the lead must clear the comparator's decision level, about 4 LSB above the held level at
* tt (compdelay's offset_mv); with 3 LSB every sample decided as COMP rose and the run read
* the held level alone
vplace place 0 pwl(0 0 {tk(96)} 0 {tk(96)+phase_edge} 1)
bramp rampsrc 0 v = (1 - v(place))*{top} + v(place)*(v(held) + {lead})
+ - {slope}*max(time - {tk(108)}, 0)/{phase_tick}
rramp rampsrc ramp 200
cramp ramp 0 4p

xload eoc 0 0 vdd vdd eocload sky130_fd_sc_hd__buf_2

* known answer for the level measure
* the copy falls 2 mV a tick from 1.2 V at tick 90 and its EOC, armed at tick 80, falls
* with its midpoint at tick 100, where the copy is at 1.18 V (472 LSB); that is before
* COMP rises, so the run never stops ahead of it
vcheckramp checkramp 0 pwl(0 1.2 {tk(90)} 1.2 {tk(190)} 1.0)
vcheckeoc checkeoc 0 pwl(0 0 {tk(80)} 0 {tk(80)+2n} {vdd} {tk(100)-1n} {vdd} {tk(100)+1n} 0)

.control
save v(ramp) v(eoc) v(checkramp) v(checkeoc)
let half = 0.5*@vdd[dc]
let tick = 50n
let start = 200n
let tarm = start + 96*tick
let tmove = start + 109*tick
let tstop = start + 240*tick

* the run ends a little after EOC has fallen
stop when v(eoc) < 0.1
tran 10n $&tstop

set failed = 0
set ramps = ( checkramp ramp )
set eocs = ( checkeoc eoc )
foreach pass 1 2
  meas tran tdecide when v($eocs[$pass])=$&half fall=1
  meas tran level find v($ramps[$pass]) at=$&tdecide
  let level_lsb = level/2.5m
  if $pass = 1
    if abs(level_lsb - 472) > 0.01
      echo "error: level measure reads $&level_lsb LSB on a known ramp, 472 LSB expected"
      set failed = 1
    end
  end
end
meas tran eocmin min v(eoc) from=$&tarm to=$&tmove
if eocmin lt half
  echo "error: EOC fell before the ramp moved, so the level read is the ramp's start"
  set failed = 1
end
if $failed = 0
  echo "level_lsb = $&level_lsb"
end
.endc

.end
