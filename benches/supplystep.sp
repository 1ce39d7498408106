supplystep: decision level shift for a step on the element's supply or ground alone during a ramp

.include $ROOT/benches/pe_phases.inc
.include $ROOT/cells/bias_gen.spice

.param iph=1.8n step=20m
.param tstep={200n + 118*50n}

* phase buffers, bias generator and ramp keep their own supplies, as the logic, the
* generator and the buffer do in the array; the five elements differ only in their own
* supply or ground
vdd vdd 0 {vdd}
vdda vdda 0 {vdd}
.include $ROOT/benches/bias_lines.inc
xbufref ibuf ibuf vdda vdda sky130_fd_pr__pfet_01v8 W=16 L=2 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16

vsupply0 vdd0 0 {vdd}
vsupplyp vddp 0 pwl(0 {vdd} {tstep} {vdd} {tstep+5n} {vdd+step})
vsupplym vddm 0 pwl(0 {vdd} {tstep} {vdd} {tstep+5n} {vdd-step})
vgroundp vssp 0 pwl(0 0 {tstep} 0 {tstep+5n} {step})
vgroundm vssm 0 pwl(0 0 {tstep} 0 {tstep+5n} {-step})

.subckt element VDD VSS PD EOC rstn1 seln1 acq az ref wr1 ena rd crst conv enk comp
+ rstn2 rstn3 rstn4 seln2 seln3 seln4 wr2 wr3 wr4 vref ramp vcn vbn
xcore VDD VSS PD pd2 pd3 pd4 rstn1 rstn2 rstn3 rstn4 seln1 seln2 seln3 seln4
+ acq az ref wr1 wr2 wr3 wr4 ena rd crst conv enk comp vref ramp vcn vbn EOC pe_core
ipd PD VSS {iph}
cpd1 PD VSS 20f
cpd2 pd2 VSS 20f
cpd3 pd3 VSS 20f
cpd4 pd4 VSS 20f
xload EOC VSS VSS VDD VDD eocload sky130_fd_sc_hd__buf_2
cweoc EOC VSS 10f
.ends element

xe0 vdd0 0 pd0 eoc0 rstn1 seln1 acq az ref wr1 ena rd crst conv enk comp
+ rstn2 rstn3 rstn4 seln2 seln3 seln4 wr2 wr3 wr4 vref ramp vcn vbn element
xep vddp 0 pdp eocp rstn1 seln1 acq az ref wr1 ena rd crst conv enk comp
+ rstn2 rstn3 rstn4 seln2 seln3 seln4 wr2 wr3 wr4 vref ramp vcn vbn element
xem vddm 0 pdm eocm rstn1 seln1 acq az ref wr1 ena rd crst conv enk comp
+ rstn2 rstn3 rstn4 seln2 seln3 seln4 wr2 wr3 wr4 vref ramp vcn vbn element
xgp vdd0 vssp pdgp eocgp rstn1 seln1 acq az ref wr1 ena rd crst conv enk comp
+ rstn2 rstn3 rstn4 seln2 seln3 seln4 wr2 wr3 wr4 vref ramp vcn vbn element
xgm vdd0 vssm pdgm eocgm rstn1 seln1 acq az ref wr1 ena rd crst conv enk comp
+ rstn2 rstn3 rstn4 seln2 seln3 seln4 wr2 wr3 wr4 vref ramp vcn vbn element

vzero zero 0 0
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

save v(zero) v(ramp) v(eoc0) v(eocp) v(eocm) v(eocgp) v(eocgm) v(vssp) v(vssm) v(checkramp) v(checkeoc) v(held)
let half = 0.5*@vdd[dc]
let tstop = 200n + 140*50n
tran 1n $&tstop 0 10n

* decision levels; the first pass checks the measure on the known ramp
* EOC of an element on a stepped ground is read against that ground
set ramps = ( checkramp ramp ramp ramp ramp ramp )
set eocs = ( checkeoc eoc0 eocp eocm eocgp eocgm )
set grounds = ( zero zero zero zero vssp vssm )
foreach pass 1 2 3 4 5 6
  let eoc_local = v($eocs[$pass]) - v($grounds[$pass])
  meas tran tdecide when eoc_local=$&half fall=1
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
let ground_rise_lsb = $level5 - $level2
let ground_fall_lsb = $level6 - $level2
let ground_shift_lsb = greater(abs(ground_rise_lsb), abs(ground_fall_lsb))
meas tran tstepped when v(eoc0)=$&half fall=1
let lead_ns = (tstepped - 200n - 118*50n)*1e9

if $ok = 1
  print rise_lsb fall_lsb shift_lsb ground_rise_lsb ground_fall_lsb ground_shift_lsb lead_ns
else
  echo "error: a known-answer check failed, so no figure is printed"
  quit 1
end
.endc

.end
