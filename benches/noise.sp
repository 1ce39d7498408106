noise: follower, CDS and comparator noise at the CDS output, an estimate from .noise of each sampled phase

* bias lines with the array's line loads
* with quiet=1 each line passes a noiseless low-pass far below the band, which keeps the
* operating point and removes the generator's noise, so that its share can be told apart
.subckt lines VDD VSS VCN VBN quiet=0
xbias VDD VSS cn bn IBUF bias_gen
xbuffer IBUF IBUF VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
cvcn cn VSS 0.5p
cvbn bn VSS 0.5p
rvcn cn VCN 1 noisy=0
rvbn bn VBN 1 noisy=0
cqcn VCN VSS {quiet}
cqbn VBN VSS {quiet}
.ends lines

* static phase levels from kit buffers
.subckt levels VDD HI LO
xhi VDD 0 0 VDD VDD HI sky130_fd_sc_hd__buf_2
xlo 0 0 0 VDD VDD LO sky130_fd_sc_hd__buf_2
.ends levels

* photodiodes and the logic input on EOC
.subckt loads PD1 PD2 PD3 PD4 EOC VDD
cpd1 PD1 0 20f
cpd2 PD2 0 20f
cpd3 PD3 0 20f
cpd4 PD4 0 20f
xeoc EOC 0 0 VDD VDD eocload sky130_fd_sc_hd__buf_2
.ends loads

* charge that an island takes through its switch, over 200 fF
* the noiseless 1 Tohm only gives Q an operating point, with a pole near 1 Hz
.subckt charge ISLAND SWITCH Q
vsense ISLAND SWITCH 0
fsense 0 Q vsense 1
cint Q 0 200f
rint Q 0 1e12 noisy=0
.ends charge

* each phase is one element held at the gate levels it has just before its sampling switch
* opens. Pixel 1 is converted, and pixels 2 to 4 are in reset and deselected

* the large inductors set the operating point of a node that floats in that phase, as the
* previous phase left it, and are open at every frequency that is integrated

* each sampling switch of the element is held off through its phase input, and a bench
* copy closes the island through a charge sense, so that every capacitance on the island
* is counted at the operating point. The copies have no junction areas, because the
* switch held off keeps its own diffusions on both nodes

* AZ opens (tick 12), A in unity gain, C_S on VREF, C on COL
.subckt azphase VDD VREF RAMP PDMID Q quiet=0
xlines VDD 0 vcn vbn lines quiet={quiet}
xlevels VDD hi lo levels
xcore VDD 0 pd1 pd2 pd3 pd4 hi lo lo lo lo hi hi hi
+ hi lo hi hi lo lo lo hi lo lo lo lo lo VREF RAMP vcn vbn eoc pe_core
xloads pd1 pd2 pd3 pd4 eoc VDD loads
lpd pd1 VDD 1e9

* island X, X1 and Z, closed by AZ, referred to Y through C_S
xcharge xcore.x sensed Q charge
xaz sensed hi xcore.y 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
.ends azphase

* X-side plate of C_S opens (tick 94), A closed by C_S, pixel at mid-scale
.subckt holdphase VDD VREF RAMP PDMID Q quiet=0
xlines VDD 0 vcn vbn lines quiet={quiet}
xlevels VDD hi lo levels
xcore VDD 0 pd1 pd2 pd3 pd4 hi lo lo lo lo hi hi hi
+ hi lo lo lo lo lo lo hi lo lo lo lo lo VREF RAMP vcn vbn eoc pe_core
xloads pd1 pd2 pd3 pd4 eoc VDD loads
lpd pd1 PDMID 1e9
lx xcore.x xcore.y 1e9

* island X1, closed by WR1's X side, referred to Y through C_S
xcharge xcore.x1 sensed Q charge
xhold sensed hi xcore.x 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.15

* WR1's Y side, which opens just after
xholdn xcore.b1 hi xcore.ys 0 sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15
xholdp xcore.b1 lo xcore.ys VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35
.ends holdphase

* CRST opens (tick 105), A reading back onto C, K1 auto-zeroed on Z
.subckt crstphase VDD VREF RAMP PDMID Q quiet=0
xlines VDD 0 vcn vbn lines quiet={quiet}
xlevels VDD hi lo levels
xcore VDD 0 pd1 pd2 pd3 pd4 hi lo lo lo lo hi hi hi
+ lo lo lo hi lo lo lo hi hi lo lo hi lo VREF RAMP vcn vbn eoc pe_core
xloads pd1 pd2 pd3 pd4 eoc VDD loads
lpd pd1 PDMID 1e9
lx xcore.x xcore.y 1e9

* island Z, closed by CRST, referred to the ramp through C
xcharge xcore.z sensed Q charge
xcrst sensed hi xcore.k1out 0 sky130_fd_pr__nfet_01v8_lvt W=1.26 L=0.3
.ends crstphase

* conversion (tick 108 on), ramp on C and K1 at its trip point
* COMP is held low so that K2 keeps K1's nfet side on, because the latch-off would settle
* crossed at this static point
.subckt convphase VDD VREF RAMP PDMID Q quiet=0
xlines VDD 0 vcn vbn lines quiet={quiet}
xlevels VDD hi lo levels
xcore VDD 0 pd1 pd2 pd3 pd4 hi lo lo lo hi hi hi hi
+ lo lo lo lo lo lo lo lo lo lo hi hi lo VREF RAMP vcn vbn eoc pe_core
xloads pd1 pd2 pd3 pd4 eoc VDD loads
lpd pd1 PDMID 1e9
lx xcore.x xcore.y 1e9
ly xcore.y VREF 1e9
lz xcore.z xcore.k1out 1e9
bq Q 0 v = v(xcore.k1out)
.ends convphase

vdd vdd 0 {vdd}

* quiet bench lines, so that only the element makes noise
vrefsource refin 0 dc 0.5 ac 1
rref refin vref 1k noisy=0
cref vref 0 0.5p
vrampsource rampin 0 dc 0.8 ac 1
rramp rampin ramp 200 noisy=0
cramp ramp 0 4p
* photodiode at mid-scale
vmid pdmid 0 {vdd-0.3}

* the lines turn quiet for every phase at once by alterparam and reset, because a .noise
* run takes every device in the circuit and a second set of phases would double its cost
.param quiet=0
xaz vdd vref ramp pdmid qaz azphase quiet={quiet}
xhold vdd vref ramp pdmid qhold holdphase quiet={quiet}
xcrst vdd vref ramp pdmid qcrst crstphase quiet={quiet}
xconv vdd vref ramp pdmid qconv convphase quiet={quiet}

* guesses near the trip points of A and K1, and a gmin five times the default for the
* floating inner nodes of the disabled stages at ss_cold; without them every operating
* point takes gmin stepping and three to four times as long. Neither moved a figure by
* more than 0.1%, and ngspice falls back to gmin stepping wherever they are not enough
.option gmin=5e-12
.nodeset v(xaz.xcore.x)=0.65 v(xaz.xcore.y)=0.65
.nodeset v(xhold.xcore.x)=0.65 v(xhold.xcore.y)=0.65
.nodeset v(xcrst.xcore.x)=0.65 v(xcrst.xcore.y)=0.65 v(xcrst.xcore.z)=0.7 v(xcrst.xcore.k1out)=0.7
.nodeset v(xconv.xcore.z)=0.7 v(xconv.xcore.k1out)=0.7

* known answers across 200 fF
rcheck kr 0 100k
ccheck kr 0 200f
rslow ks 0 20meg
cslow ks 0 200f
xpoly kp 0 0 sky130_fd_pr__res_high_po W=0.35 L=20
cpoly kp 0 200f
xswitch kn vdd 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
cswitch kn 0 200f

* known answer for the charge sense
* 100 kohm charging 50 fF through it leaves sqrt(kT x 50 fF) on the capacitor
rsense kc 0 100k
xsense ki kc kq charge
csense ki 0 50f

* a bench copy of the capacitor unit, charged through the sense, gives the unit's own
* capacitance at this corner, which refers every island's charge; an ideal 150 fF beside
* it is the known answer
vunit unitin 0 dc 0 ac 1
xunitsense unitcap unitin unitq charge
xunit unitcap 0 sky130_fd_pr__cap_mim_m3_1 W=9.85 L=9.85
xcapsense kcap unitin kcapq charge
ccap kcap 0 150f

.control
define trapz(y, x) mean(0.5*(y[1,length(y)-1]+y[0,length(y)-2])*(x[1,length(x)-1]-x[0,length(x)-2]))*(length(y)-1)

* capacitance charged through a sense by 1 V at the last point of an ac run
define capacitance(q) 200f*mag(q[length(q)-1])

* noise that stays correlated between a sample and the one that cancels it drops out, so
* each density is weighted by a first-order high-pass at 1/(2 pi T), with T of 82 ticks
* between the CDS samples and 130 ticks from K1's auto-zero to a mid-scale decision
define weight(f, t) (2*pi*f*t)^2/(1 + (2*pi*f*t)^2)
let tcds = 82*50n
let tk1 = 130*50n
set tcds = "$&tcds"
set tk1 = "$&tk1"
set band = "dec 10 1k 10g"

* known answers
set failed = 0
noise v(kr) vrefsource $band
let kelvin = @rcheck[temp] + 273.15
let ktc = 1.380649e-23*kelvin/200f
set ktc = "$&ktc"
setplot previous
let ratio = sqrt(trapz(onoise_spectrum^2, frequency)/$ktc)
echo "kt_resistor_ratio = $&ratio"
if abs(ratio - 1) > 0.02
  echo "error: noise of 100 kohm across 200 fF integrates to $&ratio of sqrt(kT/C)"
  set failed = 1
end

noise v(ks) vrefsource $band
setplot previous
let pole = 1/(2*pi*20meg*200f)
let corner = 1/(2*pi*$tcds)
let ratio = sqrt(trapz(onoise_spectrum^2*weight(frequency, $tcds), frequency)/($ktc*pole/(pole + corner)))
echo "kt_weighted_ratio = $&ratio"
if abs(ratio - 1) > 0.03
  echo "error: weighted noise of 20 Mohm across 200 fF is $&ratio of its known value"
  set failed = 1
end

* the kit's poly resistors and MOSFETs must make noise in .noise
noise v(kp) vrefsource $band
setplot previous
let ratio = sqrt(trapz(onoise_spectrum^2, frequency)/$ktc)
echo "kt_poly_ratio = $&ratio"
if abs(ratio - 1) > 0.1
  echo "error: the poly resistor across 200 fF gives $&ratio of sqrt(kT/C)"
  set failed = 1
end

* BSIM4 channel noise at zero drain bias comes out somewhat under 4kT/R, so the switch only
* has to make noise of the right order
noise v(kn) vrefsource $band
setplot previous
let ratio = sqrt(trapz(onoise_spectrum^2, frequency)/$ktc)
echo "kt_switch_ratio = $&ratio"
if ratio < 0.8 or ratio > 1.1
  echo "error: the on switch across 200 fF gives $&ratio of sqrt(kT/C)"
  set failed = 1
end

* the sensed charge over 200 fF against sqrt(kT x 50 fF)
noise v(kq) vrefsource $band
setplot previous
let ratio = 200f*sqrt(trapz(onoise_spectrum^2, frequency)/($ktc*200f*50f))
echo "kt_charge_ratio = $&ratio"
if abs(ratio - 1) > 0.02
  echo "error: the charge sense reads $&ratio of sqrt(kT C) on 50 fF"
  set failed = 1
end

* every phase with its generator's noise on the lines, then on quiet lines
set phases = ( az hold crst conv )
foreach quiet 0 1
  if $quiet = 1
    alterparam quiet=1
    reset
  end
  foreach phase $phases
    noise v(q$phase) vrefsource $band
    setplot previous
    let short = trapz(onoise_spectrum^2*weight(frequency, $tcds), frequency)
    let long = trapz(onoise_spectrum^2*weight(frequency, $tk1), frequency)
    set short_$phase$quiet = "$&short"
    set long_$phase$quiet = "$&long"
  end
end

* K1 in conversion on quiet lines: its own gain from Z at 1 kHz, read as the stability
* bench reads it, and its gain from the ramp at 100 kHz, which refers its output noise to
* the ramp; the capacitor unit in the same run
ac dec 10 1k 100k
let top = length(frequency) - 1
let k1_gain_db = db(v(xconv.xcore.k1out)[0]/v(xconv.xcore.z)[0])
let gain = mag(v(qconv)[top]/v(ramp)[top])
let k1_ramp_gain_db = db(gain)
set gain = "$&gain"
let ratio = capacitance(v(kcapq))/150f
echo "capacitance_ratio = $&ratio"
if abs(ratio - 1) > 0.01
  echo "error: 150 fF reads $&ratio of its value through the charge sense"
  set failed = 1
end
let unit = capacitance(v(unitq))/200f
let unit_ff = 1e15*capacitance(v(unitq))
set unit = "$&unit"

* each phase on quiet lines; the element is simulated as drawn, where its devices have
* no names to split a phase's noise by, so CRST's phase, which holds K1's auto-zero
* noise and the read-back noise of A, is weighted at K1's longer interval, which can
* only overstate the read-back part
let az = $short_az1/$unit^2
let hold = $short_hold1/$unit^2
let crst = $long_crst1/$unit^2
let k1 = $long_conv1/$gain^2
let bias_az = ($short_az0 - $short_az1)/$unit^2
let bias_hold = ($short_hold0 - $short_hold1)/$unit^2
let bias_crst = ($short_crst0 - $short_crst1)/$unit^2
let bias_conv = ($long_conv0 - $long_conv1)/$gain^2

* terms in mV rms, added in power
let az_mv = 1e3*sqrt(az)
let hold_mv = 1e3*sqrt(hold)
let crst_mv = 1e3*sqrt(crst)
let k1_mv = 1e3*sqrt(k1)
let bias_mv = 1e3*sqrt(bias_az + bias_hold + bias_crst + bias_conv)
let cds_mv = sqrt(az_mv^2 + hold_mv^2 + crst_mv^2 + k1_mv^2 + bias_mv^2)
if $failed = 0
  echo "unit_ff = $&unit_ff"
  echo "k1_gain_db = $&k1_gain_db"
  echo "k1_ramp_gain_db = $&k1_ramp_gain_db"
  echo "az_mv = $&az_mv"
  echo "hold_mv = $&hold_mv"
  echo "crst_mv = $&crst_mv"
  echo "k1_mv = $&k1_mv"
  echo "bias_mv = $&bias_mv"
  echo "cds_mv = $&cds_mv"
end
.endc

.end
