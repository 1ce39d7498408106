compdelay: comparator decision delay for a 1 LSB ramp step centred on the stored level

.include $ROOT/benches/pe_phases.inc
.include $ROOT/cells/bias_gen.spice

.param iph=1.8n
.include $ROOT/benches/ramp.inc
.param top={ramp_zero + 255*ramp_lsb} lead=25m rate=1m stair=0

vdd vdd 0 {vdd}

* bias generator, its buffer reference loaded by a copy of the buffer's diode
vdda vdda 0 {vdd}
.include $ROOT/benches/bias_lines.inc
xbufref ibuf ibuf vdda vdda sky130_fd_pr__pfet_01v8 W=16 L=2 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16

xdut vdd 0 pd1 pd2 pd3 pd4 rstn1 rstn2 rstn3 rstn4 seln1 seln2 seln3 seln4
+ acq az ref wr1 wr2 wr3 wr4 ena rd crst conv enk comp vref ramp vcn vbn eoc
+ pe_core

* photodiodes
ipd1 pd1 0 {iph}
cpd1 pd1 0 20f
cpd2 pd2 0 20f
cpd3 pd3 0 20f
cpd4 pd4 0 20f

* reference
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

* ramp at the top code through acquisition and from read-back at lead above the held
* level, falling at rate a tick from tick 108, plus a staircase of stair a tick from
* tick 109 that reaches its last level at tick 114 and goes on only while more is 1
.param last=-0.5 more=1
vstair steps 0 pwl(0 {5.5*stair} {tk(109)} {5.5*stair} {tk(109)+phase_edge} {4.5*stair}
+ {tk(110)} {4.5*stair} {tk(110)+phase_edge} {3.5*stair} {tk(111)} {3.5*stair} {tk(111)+phase_edge} {2.5*stair}
+ {tk(112)} {2.5*stair} {tk(112)+phase_edge} {1.5*stair} {tk(113)} {1.5*stair} {tk(113)+phase_edge} {0.5*stair}
+ {tk(114)} {0.5*stair} {tk(114)+phase_edge} {last*stair}
+ {tk(115)} {last*stair} {tk(115)+phase_edge} {(last - more)*stair})
bramp rampsrc 0 v = (1 - v(place))*{top} + v(place)*(v(held) + {lead})
+ - {rate}*max(time - {tk(108)}, 0)/{phase_tick} + v(steps)
vplace place 0 pwl(0 0 {tk(96)} 0 {tk(96)+phase_edge} 1)
rramp rampsrc ramp 200
cramp ramp 0 4p

* logic input and wire on EOC, as in the element benches
xload eoc 0 0 vdd vdd eocload sky130_fd_sc_hd__buf_2
cweoc eoc 0 10f

* known answer for the threshold search
* an ideal comparator on a copy of the staircase decides below 0.4 mV, which is no point
* of the search
.param checkbase=0
vcheckbase checklevel 0 {checkbase}
bcheckramp checkramp 0 v = v(checklevel) + v(steps)
bcheckeoc checkeoc 0 v = {vdd}*(0.5 + 0.5*tanh((v(checkramp) - 0.4m)/10u))

* known answer for the delay measure
* the copy steps down through 1 V at tick 114 and its EOC, armed at tick 100, falls with
* its midpoint 11.5 ns after the step's start, so 11.0 ns after the step's midpoint
vcheckstep checkstep 0 pwl(0 1.00375 {tk(113)} 1.00375 {tk(113)+phase_edge} 1.00125
+ {tk(114)} 1.00125 {tk(114)+phase_edge} 0.99875)
vcheckstepeoc checkstepeoc 0 pwl(0 0 {tk(100)} 0 {tk(100)+2n} {vdd} {tk(114)+10n} {vdd} {tk(114)+13n} 0)

.control
save v(ramp) v(eoc) v(held) v(checkeoc) v(checkstep) v(checkstepeoc)
let half = 0.5*@vdd[dc]
let lsb = 2.5m
let tick = 50n
let start = 200n
let tstore = start + 107*tick
let tarm = start + 108*tick
let tfirst = start + 109*tick
let tfall = start + 240*tick
let thold = start + 124*tick
let tstair = start + 120*tick
set failed = 0

* first guess from a fall of 0.4 LSB a tick, which decides past the threshold
reset
stop when v(eoc) < 0.1
tran 10n $&tfall
meas tran readback find v(held) at=$&tstore
meas tran tfine when v(eoc)=$&half fall=1
meas tran level find v(ramp) at=$&tfine
set run = $curplot
setplot const
let stored = {$run}.readback
let decided = {$run}.level

* static threshold by bisection on the staircase's last level, held for 10 ticks, to
* 1/256 LSB, since the delay moves by about 0.3 ns for 0.01 LSB of centring at tt
* the staircase before it is the delay run's, so the comparator meets the level with the
* same history; results are copied to the const plot, where every later run reads them,
* and a name kept there must differ from every measure, which would overwrite it
set eocs = ( checkeoc eoc )
let low1 = -0.75m
let high1 = 1.75m
let low2 = decided - 0.25*lsb
let high2 = decided + 0.75*lsb
let decisions1 = 0
let decisions2 = 0
alterparam rate=0
alterparam stair=2.5m
alterparam last=0
alterparam more=0
foreach step 1 2 3 4 5 6 7 8
  let checkbase = 0.5*(low1 + high1)
  let lead = 0.5*(low2 + high2) - stored
  alterparam checkbase=$&checkbase
  alterparam lead=$&lead
  reset
  tran 10n $&thold
  foreach pass 1 2
    meas tran lowest$pass min v($eocs[$pass]) from=$&tarm to=$&thold
  end
  set run = $curplot
  setplot const
  foreach pass 1 2
    let lowest = {$run}.lowest$pass
    let middle = 0.5*(low$pass + high$pass)
    if lowest < half
      let low$pass = middle
      let decisions$pass = decisions$pass + 1
    else
      let high$pass = middle
    end
  end
end
let known = 0.5*(low1 + high1)
let threshold = 0.5*(low2 + high2)
if abs(known - 0.4m) > 10u
  echo "error: threshold search reads $&known V on a known comparator, 0.4 mV expected"
  set failed = 1
end
if decisions2 = 0 or decisions2 = 8
  echo "error: the threshold lies outside the search, $&decisions2 of 8 levels decided"
  set failed = 1
end

* staircase of 1 LSB a tick with its step at tick 114 centred on the threshold
* at 0.5 LSB of overdrive the decision is a slow swing, which at reltol 1e-4 ends about
* 0.25 ns early at ss_hot
let lead = threshold - stored
alterparam lead=$&lead
alterparam last=-0.5
alterparam more=1
reset
option reltol=1e-5
tran 10n $&tstair
set centres = ( 1.0 $&threshold )
set ramps = ( checkstep ramp )
set eocs = ( checkstepeoc eoc )
foreach pass 1 2
  meas tran tstep when v($ramps[$pass])=$centres[$pass] fall=1 from=$&tfirst
  meas tran tdecide when v($eocs[$pass])=$&half fall=1
  let delay_ns = (tdecide - tstep)*1e9
  if $pass = 1
    if abs(delay_ns - 11) > 0.05
      echo "error: delay measure reads $&delay_ns ns on a known step, 11.0 ns expected"
      set failed = 1
    end
  end
end

* the deciding step runs from the start of the tick in which EOC fell
let tbefore = start + floor((tdecide - start)/tick)*tick
let tafter = tbefore + tick - 1n
meas tran before find v(ramp) at=$&tbefore
meas tran after find v(ramp) at=$&tafter
let centring_lsb = (0.5*(before + after) - threshold)/lsb
let lag_lsb = (threshold - decided)/lsb
let level_v = threshold
let offset_mv = (threshold - stored)*1e3
if abs(centring_lsb) > 0.25
  echo "error: the deciding step is centred $&centring_lsb LSB from the threshold"
  set failed = 1
end
set figures = ( $&delay_ns $&centring_lsb $&lag_lsb $&level_v $&offset_mv )

* the same step placed to end 0.1 LSB past the threshold, for the real-number model's delay
* against overdrive; the known step is measured again in this run
let lead = threshold - stored + 0.4*lsb
alterparam lead=$&lead
reset
tran 10n $&tstair
foreach pass 1 2
  meas tran tsmallstep when v($ramps[$pass])=$centres[$pass] fall=1 from=$&tfirst
  meas tran tsmalldecide when v($eocs[$pass])=$&half fall=1
  let small_ns = (tsmalldecide - tsmallstep)*1e9
  if $pass = 1
    if abs(small_ns - 11) > 0.05
      echo "error: delay measure reads $&small_ns ns on a known step, 11.0 ns expected"
      set failed = 1
    end
  end
end

if $failed = 0
  echo "delay_ns = $figures[1]"
  echo "centring_lsb = $figures[2]"
  echo "lag_lsb = $figures[3]"
  echo "level_v = $figures[4]"
  echo "offset_mv = $figures[5]"
  echo "delay_small_ns = $&small_ns"
end
.endc

.end
