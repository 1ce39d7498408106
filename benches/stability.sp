stability: loop gains of the CDS amplifier, the comparator's first stage and the ramp buffer

.include $ROOT/cells/dcinv.spice
.include $ROOT/cells/switch.spice

vdd vdd 0 {vdd}

* bias generator, its buffer reference taken by the ramp buffer below
vdda vdda 0 {vdd}
.include $ROOT/benches/bias_lines.inc

* quiet levels for the plates that are driven in the element
vcol col 0 1.1
vref vref 0 0.5
vplate ydrive 0 0.8

* each loop is opened at an amplifier gate: a large inductor closes it at DC, a large
* capacitor injects the test signal, and a copy of the gate loads the open end
.param lbreak=1e6 cbreak=1

* CDS loop: A with C from COL and its state capacitor C_S in feedback; the second
* inductor stands in for the auto-zero that sets X in the element
xa vdd 0 xa ya vbp vcp vcn vdd 0 dcinv
ldc ya xfa 1e9
lcds xfa xa {lbreak}
ccds injecta xa {cbreak}
vcds injecta 0 dc 0 ac 1
xaload vdd 0 xfa yaload vbp vcp vcn vdd 0 dcinv
xca xfa pa sky130_fd_pr__cap_mim_m3_1 W=9.85 L=9.85
xsacq pa col vdd 0 vdd 0 tgate
xcs1 x1a b1a sky130_fd_pr__cap_mim_m3_1 W=9.85 L=9.85
xsx x1a xfa vdd 0 nswitch
xsy b1a ysa vdd 0 vdd 0 tgate
xsys ysa ya vdd 0 vdd 0 tgate
xsoff1 xfa xoff1 0 0 nswitch
xsoff2 xfa xoff2 0 0 nswitch
xsoff3 xfa xoff3 0 0 nswitch
xsaz xfa ya 0 0 nswitch
cwx xfa 0 4f
cwy ya 0 5f
cwys ysa 0 4f
cwb b1a 0 5f
cwp pa 0 8f

* A in auto-zero: X to Y, C to COL and C_S to VREF
xaz vdd 0 xz yz vbp vcp vcn vdd 0 dcinv
laz xfz xz {lbreak}
caz injectz xz {cbreak}
vaz injectz 0 dc 0 ac 1
xazload vdd 0 xfz yzload vbp vcp vcn vdd 0 dcinv
xsazon xfz yz vdd 0 nswitch
xcz xfz pz sky130_fd_pr__cap_mim_m3_1 W=9.85 L=9.85
xszacq pz col vdd 0 vdd 0 tgate
xcsz x1z b1z sky130_fd_pr__cap_mim_m3_1 W=9.85 L=9.85
xszx x1z xfz vdd 0 nswitch
xszy b1z ysz vdd 0 vdd 0 tgate
xszref ysz vref vdd 0 nswitch
cwxz xfz 0 4f
cwyz yz 0 5f
cwysz ysz 0 4f
cwbz b1z 0 5f
cwpz pz 0 8f

* K1 in auto-zero on C, with K2 on its output
xk1 vdd 0 zk k1 vbp vcp1 vcn1 vdd 0 dcinv
lk1 zfk zk {lbreak}
ck1 injectk zk {cbreak}
vk1 injectk 0 dc 0 ac 1
xk1load vdd 0 zfk k1load vbp vcp1 vcn1 vdd 0 dcinv
xscrst zfk k1 vdd 0 nswitch
xck zfk pk sky130_fd_pr__cap_mim_m3_1 W=9.85 L=9.85
xskrd pk ydrive vdd 0 vdd 0 tgate
xk2 vdd 0 k1 k2 vbp vcp vcn 0 0 dcinv
xk1low k1 0 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
cwz zfk 0 3f
cwk1 k1 0 2f
cwpk pk 0 8f

* ramp buffer in unity gain into 4 pF
* the feedback input is the output node inside the cell, so the loop cannot be opened;
* the loop gain is taken from the closed loop as T = H/(1-H), with H = out/in at the pin
xbuffer vdda 0 bufin bufout ibuf ramp_buffer
cbufload bufout 0 4p
vbufdac bufdac 0 dc 0.81 ac 1
rbufdac bufdac bufin 1k

* known answer for the opened-loop measures
* a gain of 100 with poles at 1 MHz and 100 MHz, opened as the amplifiers are, gives
* 40.00 dB at 10 kHz and 52.56 deg at 78.6 MHz
vcheck injectc 0 dc 0 ac 1
ccheck injectc xc {cbreak}
lcheck xfc xc {lbreak}
gcheck1 c1 0 xc 0 1m
rcheck1 c1 0 100k
ccheck1 c1 0 1.59155p
gcheck2 xfc 0 0 c1 1m
rcheck2 xfc 0 1k
ccheck2 xfc 0 1.59155p

* known answer for the closed-loop measure
* two poles at 1 kHz and 1 MHz with a gain of 1000 give 51.90 deg in unity gain
vbufchk bufchkin 0 dc 0 ac 1
gbufchk1 bufchk1 0 bufchkout bufchkin 1m
rbufchk1 bufchk1 0 1meg
cbufchk1 bufchk1 0 159.155p
gbufchk2 bufchkout 0 0 bufchk1 1m
rbufchk2 bufchkout 0 1k
cbufchk2 bufchkout 0 159.155p

.control
* one loop is driven at a time, so none is disturbed by another through the bias lines
set drives = ( vcheck vcds vaz vk1 vbufdac )
foreach source $drives
  alter $source acmag=0
end

* element margins; the first pass checks the measures on the known loop
* A's output reaches its own cascode gates through the bias lines, which gives a sharp peak
* near 200 kHz where the unwrapped phase can take a wrong turn, so each margin is brought
* into -180 to 180 deg
set fars = ( xfc xfa xfz zfk )
set nears = ( xc xa xz zk )
foreach pass 1 2 3 4
  alter $drives[$pass] acmag=1
  ac dec 50 10k 10g
  alter $drives[$pass] acmag=0
  let loop = -v($fars[$pass])/v($nears[$pass])
  let loop_db = db(loop)
  let loop_lag = 180*cph(loop)/pi
  meas ac loop_fu when loop_db=0 fall=1
  meas ac loop_lag_fu find loop_lag at=$&loop_fu
  meas ac loop_gain find loop_db at=10k
  let margin = 180 + loop_lag_fu
  while margin > 180
    let margin = margin - 360
  end
  while margin <= -180
    let margin = margin + 360
  end
  set margin$pass = $&margin
  set gain$pass = $&loop_gain
end
if abs($margin1 - 52.56) > 0.1
  echo "error: margin measure reads $margin1 deg on a known loop, 52.56 deg expected"
end
if abs($gain1 - 40) > 0.01
  echo "error: gain measure reads $gain1 dB on a known loop, 40.00 dB expected"
end

* worst buffer margin over the ramp range; the first pass checks the measure on the known loop
alter vbufdac acmag=1
set buf_worst = 180
set buf_inputs = ( bufchkin bufin )
set buf_outputs = ( bufchkout bufout )
foreach level 0.49 0.81 1.13
  alter vbufdac dc=$level
  ac dec 50 1k 10g
  foreach pass 1 2
    let buf_closed = v($buf_outputs[$pass])/v($buf_inputs[$pass])
    let buf_loop = buf_closed/(1-buf_closed)
    let buf_gain = abs(buf_loop)
    let buf_lag = cph(buf_loop)*180/pi
    meas ac buf_ugf when buf_gain=1 fall=1
    meas ac buf_lag_ugf find buf_lag at=$&buf_ugf
    let buf_margin = 180 + buf_lag_ugf
    if $pass = 1
      if abs(buf_margin - 51.90) > 0.1
        echo "error: margin measure reads $&buf_margin deg on a known loop, 51.90 deg expected"
      end
    else
      echo "ramp buffer at $level V: unity gain at $&buf_ugf Hz, phase margin $&buf_margin deg"
      let buf_prior = $buf_worst
      if buf_margin < buf_prior
        set buf_worst = $&buf_margin
      end
    end
  end
end

let cds_pm_deg = $margin2
let a_az_pm_deg = $margin3
let k1_az_pm_deg = $margin4
let az_pm_deg = a_az_pm_deg
if k1_az_pm_deg < az_pm_deg
  let az_pm_deg = k1_az_pm_deg
end
let k1_gain_db = $gain4
let cds_loop_db = $gain2
let buf_pm_deg = $buf_worst
print cds_pm_deg az_pm_deg a_az_pm_deg k1_az_pm_deg k1_gain_db cds_loop_db buf_pm_deg
.endc

.end
