supplystep: decision level shift for a step on the element's supply alone during a ramp

.include $ROOT/benches/pe_phases.inc
.include $ROOT/cells/bias_gen.spice

.param iph=1.8n step=20m
.param tstep={200n + 118*50n}

* phase buffers and bias generator keep their own supplies, as the logic and the
* generator do in the array; the three elements differ only in their own supply
vdd vdd 0 {vdd}
vdda vdda 0 {vdd}
.include $ROOT/benches/bias_lines.inc
xbufref ibuf ibuf vdda vdda sky130_fd_pr__pfet_01v8 W=16 L=2 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16

vsupply0 vdd0 0 {vdd}
vsupplyp vddp 0 pwl(0 {vdd} {tstep} {vdd} {tstep+5n} {vdd+step})
vsupplym vddm 0 pwl(0 {vdd} {tstep} {vdd} {tstep+5n} {vdd-step})

.subckt element VDD PD EOC rstn1 seln1 acq az ref wr1 ena rd crst conv enk comp
+ rstn2 rstn3 rstn4 seln2 seln3 seln4 wr2 wr3 wr4 vref ramp vcn vbn
xcore VDD 0 PD pd2 pd3 pd4 rstn1 rstn2 rstn3 rstn4 seln1 seln2 seln3 seln4
+ acq az ref wr1 wr2 wr3 wr4 ena rd crst conv enk comp vref ramp vcn vbn EOC pe_core
ipd PD 0 {iph}
cpd1 PD 0 20f
cpd2 pd2 0 20f
cpd3 pd3 0 20f
cpd4 pd4 0 20f
xload EOC 0 0 VDD VDD eocload sky130_fd_sc_hd__buf_2
cweoc EOC 0 10f
.ends element

xe0 vdd0 pd0 eoc0 rstn1 seln1 acq az ref wr1 ena rd crst conv enk comp
+ rstn2 rstn3 rstn4 seln2 seln3 seln4 wr2 wr3 wr4 vref ramp vcn vbn element
xep vddp pdp eocp rstn1 seln1 acq az ref wr1 ena rd crst conv enk comp
+ rstn2 rstn3 rstn4 seln2 seln3 seln4 wr2 wr3 wr4 vref ramp vcn vbn element
xem vddm pdm eocm rstn1 seln1 acq az ref wr1 ena rd crst conv enk comp
+ rstn2 rstn3 rstn4 seln2 seln3 seln4 wr2 wr3 wr4 vref ramp vcn vbn element

vrefsrc vrefs 0 0.5
rref vrefs vref 1k
cref vref 0 0.5p

* ramp: a bench sample-and-hold of the first element's read-back level places the ramp
* 20 LSB above it, and from tick 108 it falls 1 LSB a tick, as in a conversion, so the
* step lands about ten ticks before the decision
bcopy ycopy 0 v = v(xe0.xcore.y)
ssample ycopy held track 0 sample
.model sample sw vt=0.5 vh=0.1 ron=1 roff=1e15
vtrack track 0 pwl(0 1 {tk(104.5)} 1 {tk(104.5)+1n} 0)
chold held 0 1p
bramp rampsrc 0 v = v(held) + 50m - 50k*max(0, time - {tk(108)})
rramp rampsrc ramp 200
cramp ramp 0 4p

* known answer for the level measure
* the copy falls 2 mV a tick from 1.2 V at tick 108 and its EOC falls with its
* midpoint at tick 128, where the copy is at 1.16 V (464 LSB)
vcheckramp checkramp 0 pwl(0 1.2 {tk(108)} 1.2 {tk(208)} 1.0)
vcheckeoc checkeoc 0 pwl(0 0 {tk(90)} 0 {tk(90)+2n} {vdd} {tk(128)-1n} {vdd} {tk(128)+1n} 0)

.control
set ok = 1
define greater(a, b) (a*(a ge b) + b*(a lt b))
if greater(3, 5) <> 5 or greater(5, 3) <> 5
  echo "error: the worst-of measure picks the wrong one of 3 and 5"
  set ok = 0
end

save v(ramp) v(eoc0) v(eocp) v(eocm) v(checkramp) v(checkeoc) v(held)
let half = 0.5*@vdd[dc]
let tstop = 200n + 140*50n
tran 0.5n $&tstop 0 1n

* decision levels; the first pass checks the measure on the known ramp
set ramps = ( checkramp ramp ramp ramp )
set eocs = ( checkeoc eoc0 eocp eocm )
foreach pass 1 2 3 4
  meas tran tdecide when v($eocs[$pass])=$&half fall=1
  meas tran level find v($ramps[$pass]) at=$&tdecide
  let level_lsb = level/2.5m
  set level$pass = "$&level_lsb"
end
if abs($level1 - 464) > 0.01
  echo "error: level measure reads $level1 LSB on a known ramp, 464 LSB expected"
  set ok = 0
end
let rise_lsb = $level3 - $level2
let fall_lsb = $level4 - $level2
let shift_lsb = greater(abs(rise_lsb), abs(fall_lsb))
meas tran tstepped when v(eoc0)=$&half fall=1
let lead_ns = (tstepped - 200n - 118*50n)*1e9

if $ok = 1
  print rise_lsb fall_lsb shift_lsb lead_ns
else
  echo "error: a known-answer check failed, so no figure is printed"
  quit 1
end
.endc

.end
