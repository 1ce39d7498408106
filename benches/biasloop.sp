biasloop: the bias generator's own loop, and its lines after a kick

.include $ROOT/cells/bias_gen.spice

vdda vdda 0 {vdd}

* core opened at the gate of its pfet source: a large inductor closes the loop at DC, a
* large capacitor injects the test signal, and a copy of that gate, its drain held near
* N1, loads the open end
.param lbreak=1e6 cbreak=1
xopen vdda 0 vcno vbno ibufo pgo pgog bias_gen_loop
lopen pgo pgog {lbreak}
copen injecto pgog {cbreak}
vopen injecto 0 dc 0 ac 1
xgate n1copy pgo vdda vdda sky130_fd_pr__pfet_01v8 w=12 l=2 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
vn1copy n1copy 0 0.6
xbufo ibufo ibufo vdda vdda sky130_fd_pr__pfet_01v8 W=16 L=2 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
cvcno vcno 0 0.5p
cvbno vbno 0 0.5p

* closed generator with its array loads; a step couples into each line through 1 pF, as
* from the cascode gates of many elements at once; the lines' filters recover in tens of us
xbias vdda 0 vcn vbn ibuf bias_gen
xbuf ibuf ibuf vdda vdda sky130_fd_pr__pfet_01v8 W=16 L=2 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
cvcn vcn 0 0.5p
cvbn vbn 0 0.5p
vkick kick 0 dc 0 pwl(0 0 1u 0 1.01u 1)
ckickcn kick vcn 1p
ckickbn kick vbn 1p

* known answer for the loop measure: a positive-feedback loop of 0.5 with a pole at 1 MHz,
* opened as the core is, reads -6.02 dB at 1 kHz and at most
vcheck injectc 0 dc 0 ac 1
ccheck injectc xc {cbreak}
lcheck xfc xc {lbreak}
gcheck xfc 0 0 xc 0.5m
rcheck xfc 0 1k
ccheck1 xfc 0 159.155p

* known answer for the ringing measure: a 10 mV kick that swings back to -2.5 mV is 25%
vringchk ringchk 0 pwl(0 0 1u 0 1.01u 10m 1.2u 0 1.4u -2.5m 1.6u 0 80u 0)

.control
set ok = 1
define greater(a, b) (a*(a ge b) + b*(a lt b))

* the worst-of measure, in both orders
if greater(3, 5) <> 5 or greater(5, 3) <> 5
  echo "error: the worst-of measure picks the wrong one of 3 and 5"
  set ok = 0
end

* core loop; the first pass checks the measure on the known loop
set drives = ( vcheck vopen )
set fars = ( xfc pgo )
set nears = ( xc pgog )
foreach pass 1 2
  alter $drives[1] acmag=0
  alter $drives[2] acmag=0
  alter $drives[$pass] acmag=1
  ac dec 100 1k 10g
  let core = v($fars[$pass])/v($nears[$pass])
  let core_db = db(core)
  let low_db = core_db[0]
  let peak_db = vecmax(core_db)
  let low_phase = 180*cph(core)[0]/pi
  if $pass = 1
    if abs(low_db + 6.02) > 0.01 or abs(peak_db + 6.02) > 0.01 or abs(low_phase) > 1
      echo "error: loop measure reads $&low_db dB, at most $&peak_db dB and $&low_phase deg on a known loop"
      set ok = 0
    end
  end
end
echo "core loop: $&low_db dB and $&low_phase deg at 1 kHz, at most $&peak_db dB"
set core_low = "$&low_db"
set core_peak = "$&peak_db"

* lines after the kick; the first pass checks the measure on the known signal
tran 10n 80u 0 20n
set kicked = ( ringchk vcn vbn )
set ring_worst = 0
foreach pass 1 2 3
  meas tran before find v($kicked[$pass]) at=0.99u
  let swing = v($kicked[$pass]) - before
  meas tran kick_peak max swing from=1u to=80u
  let kick_half = kick_peak/2
  meas tran kick_when when swing=kick_half fall=1 from=1u to=80u
  meas tran kick_back min swing from=$&kick_when to=80u
  let ring_pct = 100*greater(0, -kick_back)/kick_peak
  if $pass = 1
    if abs(ring_pct - 25) > 0.1
      echo "error: ringing measure reads $&ring_pct % on a known signal, 25 % expected"
      set ok = 0
    end
  else
    echo "line $kicked[$pass]: kicked $&kick_peak V, swings back $&ring_pct %"
    let ring_prior = $ring_worst
    let ring_next = greater(ring_pct, ring_prior)
    set ring_worst = "$&ring_next"
  end
end

if $ok = 1
  let line_ring_pct = $ring_worst
  let core_low_db = $core_low
  let core_peak_db = $core_peak
  print core_low_db core_peak_db line_ring_pct
else
  echo "error: a known-answer check failed, so no figure is printed"
  quit 1
end
.endc

.end
