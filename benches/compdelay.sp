compdelay: comparator decision delay for a 1 LSB ramp step centred on the stored level

.include $ROOT/benches/pe_phases.inc

.param iph=1.8n
.param hold=1.1275 slope=2.5m stair=0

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

* ramp: a hold then a linear fall from tick 108, plus a staircase around the hold level
vlinear r1 0 pwl(0 {hold} {tk(108)} {hold} {tk(400)} {hold-292*slope})
vstair r2 r1 pwl(0 {5.5*stair} {tk(109)} {5.5*stair} {tk(109)+phase_edge} {4.5*stair}
+ {tk(110)} {4.5*stair} {tk(110)+phase_edge} {3.5*stair} {tk(111)} {3.5*stair} {tk(111)+phase_edge} {2.5*stair}
+ {tk(112)} {2.5*stair} {tk(112)+phase_edge} {1.5*stair} {tk(113)} {1.5*stair} {tk(113)+phase_edge} {0.5*stair}
+ {tk(114)} {0.5*stair} {tk(114)+phase_edge} {-0.5*stair} {tk(115)} {-0.5*stair} {tk(115)+phase_edge} {-1.5*stair})
rramp r2 ramp 200
cramp ramp 0 4p

* logic input on EOC
xload eoc 0 0 vdd vdd eocload sky130_fd_sc_hd__buf_2

* known answer for the delay measure
* the copy steps down through 1 V at tick 114 and its EOC, armed at tick 100, falls with
* its midpoint 11.5 ns after the step's start, so 11.0 ns after the step's midpoint
vcheckramp checkramp 0 pwl(0 1.00375 {tk(113)} 1.00375 {tk(113)+phase_edge} 1.00125
+ {tk(114)} 1.00125 {tk(114)+phase_edge} 0.99875)
vcheckeoc checkeoc 0 pwl(0 0 {tk(100)} 0 {tk(100)+2n} {vdd} {tk(114)+10n} {vdd} {tk(114)+13n} 0)

.control
save v(ramp) v(eoc) v(xdut.y) v(checkramp) v(checkeoc)
let half = 0.5*@vdd[dc]
let tick = 50n
let start = 200n
let tread = start + 105*tick
let tsample = start + 104.5*tick
let tfall = start + 210*tick
let tstair = start + 120*tick

* stored level as read back on Y
tran 0.5n $&tread
meas tran vs find v(xdut.y) at=$&tsample
set stored = $&vs
let hold2 = vs + 5*2.5m
alterparam hold=$&hold2
alterparam slope=0.25m
reset

* decision level from a fall of 0.1 LSB a tick
tran 0.5n $&tfall
meas tran tfine when v(eoc)=$&half fall=1
meas tran level find v(ramp) at=$&tfine
set decided = $&level
alterparam hold=$&level
alterparam slope=0
alterparam stair=2.5m
reset

* staircase through the level
tran 0.2n $&tstair
set levels = ( 1.0 $decided )
set ramps = ( checkramp ramp )
set eocs = ( checkeoc eoc )
foreach pass 1 2
  meas tran tstep when v($ramps[$pass])=$levels[$pass] fall=1
  meas tran tdecide when v($eocs[$pass])=$&half fall=1
  let delay_ns = (tdecide - tstep)*1e9
  if $pass = 1
    if abs(delay_ns - 11) > 0.05
      echo "error: delay measure reads $&delay_ns ns on a known step, 11.0 ns expected"
    end
  end
end
let offset_mv = ($decided - $stored)*1e3
echo "delay_ns = $&delay_ns"
echo "level_v = $decided"
echo "offset_mv = $&offset_mv"
.endc

.end
