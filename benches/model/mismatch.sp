model mismatch: decision level of each element at a low and a high level, read at its own ramp input

* mismatch on: every element instance draws its own devices, so the four elements are four
* samples; the bias generator is shared, as along a line
.param mc_mm_switch=1

.include $ROOT/benches/models.inc

* levels in nA near codes 47 and 209 of the typical transfer; the run starts in reset from
* its operating point, so reset lasts 2 ticks, and the other phases keep the logic's ticks
.param low=0.4935 high=2.652
.param hold=86
.param lead=25m rate=0.625m

.param phase_tick=50n phase_edge=1n
.func tk(n) {n*phase_tick}

vdd vdd 0 {vdd}
vdda vdda 0 {vdd}
.include $ROOT/benches/bias_lines.inc
xbufref ibuf ibuf vdda vdda sky130_fd_pr__pfet_01v8 W=16 L=2 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16

* phases through kit buffers
.subckt phase_on OUT VPWR b=1
vsrc in 0 pwl(0 {vdd} {tk(b)} {vdd} {tk(b)+phase_edge} 0)
xbuf in 0 0 VPWR VPWR OUT sky130_fd_sc_hd__buf_2
.ends phase_on

.subckt phase_off OUT VPWR b=1
vsrc in 0 pwl(0 0 {tk(b)} 0 {tk(b)+phase_edge} {vdd})
xbuf in 0 0 VPWR VPWR OUT sky130_fd_sc_hd__buf_2
.ends phase_off

.subckt phase_between OUT VPWR a=0 b=1
vsrc in 0 pwl(0 0 {tk(a)} 0 {tk(a)+phase_edge} {vdd} {tk(b)} {vdd} {tk(b)+phase_edge} 0)
xbuf in 0 0 VPWR VPWR OUT sky130_fd_sc_hd__buf_2
.ends phase_between

.subckt phase_on_twice OUT VPWR b=1 c=2 d=3
vsrc in 0 pwl(0 {vdd} {tk(b)} {vdd} {tk(b)+phase_edge} 0 {tk(c)} 0 {tk(c)+phase_edge} {vdd}
+ {tk(d)} {vdd} {tk(d)+phase_edge} 0)
xbuf in 0 0 VPWR VPWR OUT sky130_fd_sc_hd__buf_2
.ends phase_on_twice

.subckt phase_dc OUT VPWR level=0
vsrc in 0 {level}
xbuf in 0 0 VPWR VPWR OUT sky130_fd_sc_hd__buf_2
.ends phase_dc

xrstn1 rstn1 vdd phase_off b=2
xseln1 seln1 vdd phase_off b={hold + 1}
xacq acq vdd phase_on b={hold + 1}
xaz az vdd phase_on b=4
xref ref vdd phase_on b=5
xwr1 wr1 vdd phase_on_twice b={hold} c={hold + 2} d={hold + 13}
xena ena vdd phase_on b={hold + 13}
xrd rd vdd phase_between a={hold + 2} b={hold + 12}
xcrst crst vdd phase_between a={hold + 2} b={hold + 11}
xconv conv vdd phase_off b={hold + 13}
xenk enk vdd phase_off b={hold + 2}
xcomp comp vdd phase_off b={hold + 14}
xrstn2 rstn2 vdd phase_dc level=0
xrstn3 rstn3 vdd phase_dc level=0
xrstn4 rstn4 vdd phase_dc level=0
xseln2 seln2 vdd phase_dc level={vdd}
xseln3 seln3 vdd phase_dc level={vdd}
xseln4 seln4 vdd phase_dc level={vdd}
xwr2 wr2 vdd phase_dc level=0
xwr3 wr3 vdd phase_dc level=0
xwr4 wr4 vdd phase_dc level=0

* photocurrent in nA on light, which the control block sets for each level
vlight light 0 0

* read-back level of element 1, held by the bench from read-back until half a tick before
* CRST opens; the copy draws nothing from Y
vtrack track 0 pwl(0 0 {tk(hold + 2)} 0 {tk(hold + 2)+phase_edge} 1 {tk(hold + 10.5)} 1 {tk(hold + 10.5)+100p} 0)
bhold 0 held i = v(track)*1m*(v(xe1.xcore.y) - v(held))
chold held 0 1p
rhold held 0 1T

* ramp lead above the held level, falling at rate a tick from the tick after COMP rises
* the lead must clear the comparator's offset (10 mV above the stored level at tt, 14 mV
* at ff_hot), or every element decides as soon as COMP rises and the run reads only the
* stored levels
* each element has its own line, so that no element's decision kicks another's ramp
* a behavioural ramp with max() stalls KLU here, so the fall is a PWL source on the held level
vfall rampsrc lifted pwl(0 {lead} {tk(hold + 15)} {lead} {tk(hold + 115)} {lead - 100*rate})
eheld lifted 0 held 0 1

.subckt mismatch_element rampsrc ramp light EOC rstn1 seln1 acq az ref wr1 ena rd crst conv enk comp
+ rstn2 rstn3 rstn4 seln2 seln3 seln4 wr2 wr3 wr4 vcn vbn vdd
xcore vdd 0 pd1 pd2 pd3 pd4 rstn1 rstn2 rstn3 rstn4 seln1 seln2 seln3 seln4
+ acq az ref wr1 wr2 wr3 wr4 ena rd crst conv enk comp vref ramp vcn vbn EOC pe_core
xpd1 pd1 0 light photodiode
cpd2 pd2 0 20f
cpd3 pd3 0 20f
cpd4 pd4 0 20f
xvref vref reference
cvref vref 0 0.5p
rramp rampsrc ramp 200
cramp ramp 0 4p
xload EOC 0 0 vdd vdd eocload sky130_fd_sc_hd__buf_2
cweoc EOC 0 10f
.ends mismatch_element

xe1 rampsrc ramp1 light eoc1 rstn1 seln1 acq az ref wr1 ena rd crst conv enk comp
+ rstn2 rstn3 rstn4 seln2 seln3 seln4 wr2 wr3 wr4 vcn vbn vdd mismatch_element
xe2 rampsrc ramp2 light eoc2 rstn1 seln1 acq az ref wr1 ena rd crst conv enk comp
+ rstn2 rstn3 rstn4 seln2 seln3 seln4 wr2 wr3 wr4 vcn vbn vdd mismatch_element
xe3 rampsrc ramp3 light eoc3 rstn1 seln1 acq az ref wr1 ena rd crst conv enk comp
+ rstn2 rstn3 rstn4 seln2 seln3 seln4 wr2 wr3 wr4 vcn vbn vdd mismatch_element
xe4 rampsrc ramp4 light eoc4 rstn1 seln1 acq az ref wr1 ena rd crst conv enk comp
+ rstn2 rstn3 rstn4 seln2 seln3 seln4 wr2 wr3 wr4 vcn vbn vdd mismatch_element

* all decided
edecided decided 0 poly(4) eoc1 0 eoc2 0 eoc3 0 eoc4 0 0 1 1 1 1

* known answer for the level measure
* the copy falls 1 mV a tick from 1 V at 5 ticks past the hold, and its EOC falls with its
* midpoint 5 ticks later, where the copy is at 0.995 V (398 LSB); that is before COMP rises,
* so the run never stops ahead of it
vcheckramp checkramp 0 pwl(0 1 {tk(hold + 5)} 1 {tk(hold + 105)} 0.9)
vcheckeoc checkeoc 0 pwl(0 0 {tk(hold + 2)} 0 {tk(hold + 2)+2n} {vdd} {tk(hold + 10)-1n} {vdd}
+ {tk(hold + 10)+1n} 0)

.csparam light_low={low} light_high={high} tfall={tk(hold + 15)} tstop={tk(hold + 70)}
.option klu

.control
set ramps = ( checkramp ramp1 ramp2 ramp3 ramp4 )
set eocs = ( checkeoc eoc1 eoc2 eoc3 eoc4 )
set names = ( check 1 2 3 4 )
set levels = ( low high )
set currents = ( $&light_low $&light_high )
save v(decided) v(checkramp) v(checkeoc) v(ramp1) v(ramp2) v(ramp3) v(ramp4)
+ v(eoc1) v(eoc2) v(eoc3) v(eoc4)
let half = 0.5*@vdd[dc]
let tend = tstop
let tstart = tfall

* one transient a level, each from the operating point; the mismatch drawn at parse time
* holds for both
* decision levels; the first of each pass checks the measure on the known ramp
foreach pass 1 2
  alter vlight dc = $currents[$pass]
  delete all
  stop when v(decided) < 0.1
  tran 10n $&tend
  foreach index 1 2 3 4 5
    let tdecide = 0
    meas tran tdecide when v($eocs[$index])=$&half fall=1
    meas tran level find v($ramps[$index]) at=$&tdecide
    let level_lsb = level/2.5m
    if $index = 1
      if abs(level_lsb - 398) > 0.01
        echo "error: level measure reads $&level_lsb LSB on a known ramp, 398 LSB expected"
        quit 1
      end
    else
      if tdecide < tstart
        echo "error: element $names[$index] decided before the ramp fell, or never"
        quit 1
      end
      echo "level_$levels[$pass]$names[$index] = $&level_lsb"
    end
  end
end
echo "light_low_na = $currents[1]"
echo "light_high_na = $currents[2]"
.endc

.end
