pdleak: photodiode node leakage during integration

* 1e-15 leaves the drawn element without an operating point at ss_cold; 1e-14 adds no
* more than 0.02 pA at the photodiode node
.option gmin=1e-14

vdd vdd 0 {vdd}

* bias generator, its buffer reference loaded by a copy of the buffer's diode
vdda vdda 0 {vdd}
.include $ROOT/benches/bias_lines.inc
.include $ROOT/benches/ramp.inc
xbufref ibuf ibuf vdda vdda sky130_fd_pr__pfet_01v8 W=16 L=2 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16

* integration on pixel 1: reset released, pixel selected, A closed on C_S
xrstn1 rstn1 vdd phase_level level={vdd}
xseln1 seln1 vdd phase_level level=0
xacq acq vdd phase_level level={vdd}
xena ena vdd phase_level level={vdd}
xwr1 wr1 vdd phase_level level={vdd}
xrstn2 rstn2 vdd phase_level level=0
xrstn3 rstn3 vdd phase_level level=0
xrstn4 rstn4 vdd phase_level level=0
xseln2 seln2 vdd phase_level level={vdd}
xseln3 seln3 vdd phase_level level={vdd}
xseln4 seln4 vdd phase_level level={vdd}
xidle1 az vdd phase_level level=0
xidle2 ref vdd phase_level level=0
xidle3 wr2 vdd phase_level level=0
xidle4 wr3 vdd phase_level level=0
xidle5 wr4 vdd phase_level level=0
xidle6 rd vdd phase_level level=0
xidle7 crst vdd phase_level level=0
xidle8 conv vdd phase_level level=0
xidle9 enk vdd phase_level level=0
xidle10 comp vdd phase_level level=0

.subckt phase_level OUT VPWR level=0
vsrc in 0 {level}
xbuf in 0 0 VPWR VPWR OUT sky130_fd_sc_hd__buf_2
.ends phase_level

xdut vdd 0 pd1 pd2 pd3 pd4 rstn1 rstn2 rstn3 rstn4 seln1 seln2 seln3 seln4
+ acq az ref wr1 wr2 wr3 wr4 ena rd crst conv enk comp vref ramp vcn vbn eoc
+ pe_core

* PD held at mid-range by a source, so its current is the node's leakage
vpd pd1 0 {vdd-0.32}
cpd2 pd2 0 20f
cpd3 pd3 0 20f
cpd4 pd4 0 20f
vrefsrc vrefs 0 0.5
rref vrefs vref 1k
vrampsrc ramps 0 {ramp_zero + 255*ramp_lsb}
rramp ramps ramp 200
xload eoc 0 0 vdd vdd eocload sky130_fd_sc_hd__buf_2

* known answer for the leakage measure
* 0.75 pA drawn from a node held like the photodiode
vcheck check 0 {vdd-0.32}
icheck check 0 0.75p

.control
op
set failed = 0
set holds = ( vcheck vpd )
foreach pass 1 2
  let leak_pa = -i($holds[$pass])*1e12
  if $pass = 1
    if abs(leak_pa - 0.75) > 1e-3
      echo "error: leakage measure reads $&leak_pa pA on a known current, 0.75 pA expected"
      set failed = 1
    end
  end
end
let leak_abs_pa = abs(leak_pa)
if $failed = 0
  echo "leak_pa = $&leak_pa"
  echo "leak_abs_pa = $&leak_abs_pa"
end
.endc

.end
