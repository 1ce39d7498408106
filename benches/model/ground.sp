model ground: decision shift for a step on the element's ground alone after K1's auto-zero, and the element's ground current at latch-off

.include $ROOT/benches/pe_phases.inc
.include $ROOT/benches/models.inc

* two elements at mid-scale whose grounds step by +step and -step at tick 110, after CRST
* opens at 105 and COMP rises at 108; the ramp falls 1 LSB a tick from tick 108, so the
* decisions come about ten ticks after the step
.param iph=1.8 step=5m tstep={tk(110)}
.param lead=40m rate=2.5m

vdd vdd 0 {vdd}
vdda vdda 0 {vdd}
.include $ROOT/benches/bias_lines.inc
xbufref ibuf ibuf vdda vdda sky130_fd_pr__pfet_01v8 W=16 L=2 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16

vgroundp vssp 0 pwl(0 0 {tstep} 0 {tstep+5n} {step})
vgroundm vssm 0 pwl(0 0 {tstep} 0 {tstep+5n} {-step})
vzero zero 0 0

* the element's own ground carries its photodiodes, reference and EOC load; its core's
* ground current passes through vsense
.subckt ground_element VSS rampsrc ramp EOC rstn1 seln1 acq az ref wr1 ena rd crst conv enk comp
+ rstn2 rstn3 rstn4 seln2 seln3 seln4 wr2 wr3 wr4 vcn vbn vdd
xcore vdd core_vss pd1 pd2 pd3 pd4 rstn1 rstn2 rstn3 rstn4 seln1 seln2 seln3 seln4
+ acq az ref wr1 wr2 wr3 wr4 ena rd crst conv enk comp vref ramp vcn vbn EOC pe_core
vsense core_vss VSS 0
ipd1 pd1 VSS pwl(0 0 {tk(0)} 0 {tk(0)+phase_edge} {iph*1n})
cpd1 pd1 VSS 20f
cpd2 pd2 VSS 20f
cpd3 pd3 VSS 20f
cpd4 pd4 VSS 20f
xvref vref reference
cvref vref 0 0.5p
rramp rampsrc ramp 200
cramp ramp 0 4p
xload EOC VSS VSS vdd vdd eocload sky130_fd_sc_hd__buf_2
cweoc EOC VSS 10f
.ends ground_element

xep vssp rampsrc rampp eocp rstn1 seln1 acq az ref wr1 ena rd crst conv enk comp
+ rstn2 rstn3 rstn4 seln2 seln3 seln4 wr2 wr3 wr4 vcn vbn vdd ground_element
xem vssm rampsrc rampm eocm rstn1 seln1 acq az ref wr1 ena rd crst conv enk comp
+ rstn2 rstn3 rstn4 seln2 seln3 seln4 wr2 wr3 wr4 vcn vbn vdd ground_element

* read-back level of the first element, held by the bench from read-back until half a
* tick before CRST opens; the copy draws nothing from Y
vtrack track 0 pwl(0 0 {tk(96)} 0 {tk(96)+phase_edge} 1 {tk(104.5)} 1 {tk(104.5)+100p} 0)
bhold 0 held i = v(track)*1m*(v(xep.xcore.y) - v(held))
chold held 0 1p
rhold held 0 1T

* ramp lead above the held level, falling rate a tick from tick 108
vfall rampsrc lifted pwl(0 {lead} {tk(108)} {lead} {tk(128)} {lead - 20*rate} {tk(148)} {lead - 40*rate})
eheld lifted 0 held 0 1

* known answers for the level and current measures
* the copy falls 2 mV a tick from 1.2 V at tick 108 and its EOC falls with its midpoint at
* tick 116, where the copy is at 1.184 V (473.6 LSB); the current copy is 10 uA (a volt
* for each uA) up to 20 ns before that fall and 2 uA from 20 ns after it
vcheckramp checkramp 0 pwl(0 1.2 {tk(108)} 1.2 {tk(208)} 1.0)
vcheckeoc checkeoc 0 pwl(0 0 {tk(90)} 0 {tk(90)+2n} {vdd} {tk(116)-1n} {vdd} {tk(116)+1n} 0)
vcheckcurrent checkcurrent 0 pwl(0 10 {tk(116)-20n} 10 {tk(116)+20n} 2)

.csparam tstop={tk(140)} taz={tk(103.5)} taz_end={tk(104.5)} tstart={tk(110)} ground_step={step}

* KLU is left out, because at the slow corners it took seven times as long

.control
save v(zero) v(rampp) v(rampm) v(eocp) v(eocm) v(vssp) v(vssm) v(checkramp) v(checkeoc) v(checkcurrent)
+ i(v.xep.vsense) v(held)
let half = 0.5*@vdd[dc]
let lsb = 2.5m
let tend = tstop
let tlate = tstart
let taz_start = taz
let taz_stop = taz_end
tran 10n $&tend

* decision levels and currents; the first pass checks the measures on known signals
* EOC of an element on a stepped ground is read against that ground
set ramps = ( checkramp rampp rampm )
set eocs = ( checkeoc eocp eocm )
set grounds = ( zero vssp vssm )
let check_current = v(checkcurrent)*1u
let sense_current = i(v.xep.vsense)
set currents = ( check_current sense_current sense_current )
foreach pass 1 2 3
  let tdecide = 0
  let eoc_local = v($eocs[$pass]) - v($grounds[$pass])
  meas tran tdecide when eoc_local=$&half fall=1
  if tdecide < tlate
    echo "error: pass $pass decided before the ground step, or never"
    quit 1
  end
  meas tran level find v($ramps[$pass]) at=$&tdecide
  let tbefore = tdecide - 70n
  let tbefore_end = tdecide - 20n
  let tafter = tdecide + 20n
  let tafter_end = tdecide + 70n
  meas tran before avg $currents[$pass] from=$&tbefore to=$&tbefore_end
  meas tran after avg $currents[$pass] from=$&tafter to=$&tafter_end
  if $pass = 1
    if abs(level/lsb - 473.6) > 0.01 or abs(before - 10u) > 1n or abs(after - 2u) > 1n
      echo "error: the measures read $&level V, $&before A and $&after A on known signals"
      quit 1
    end
  end
  if $pass = 2
    let level_rise = level
    let current_before = before
    let current_after = after
  end
  if $pass = 3
    let level_fall = level
  end
end
* the current at the end of auto-zero is an average over its last tick, because in read-back
* the sense current alternates by 10 uA from one 10 ns step to the next at tt while Y stays
* still, which is the trapezoidal rule on the element's capacitors to ground
meas tran current_az avg i(v.xep.vsense) from=$&taz_start to=$&taz_stop

let level_rise_v = level_rise
let level_fall_v = level_fall
let ground_step_v = ground_step
let current_az_ua = current_az*1e6
let current_on_ua = current_before*1e6
let current_off_ua = current_after*1e6
print level_rise_v level_fall_v ground_step_v current_az_ua current_on_ua current_off_ua
.endc

.end
