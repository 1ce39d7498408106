ramp buffer settling and static error over the ramp range

vsup vdda 0 {vdd}
.include $ROOT/benches/bias_lines.inc
xbuffer vdda 0 in out ibuf ramp_buffer
cload out 0 4p

* dac model in codes, 2 ns edges through 1 kohm
* at codes 0, 64, 128, 192 and 256 the code falls one LSB at 500 ns and returns at 750 ns;
* settling is timed from the start of each edge
.include $ROOT/benches/ramp.inc
vcode code 0 pwl(0 0
+ 500n 0 502n -1 750n -1 752n 0
+ 1000n 0 1002n 64 1500n 64 1502n 63 1750n 63 1752n 64
+ 2000n 64 2002n 128 2500n 128 2502n 127 2750n 127 2752n 128
+ 3000n 128 3002n 192 3500n 192 3502n 191 3750n 191 3752n 192
+ 4000n 192 4002n 256 4500n 256 4502n 255 4750n 255 4752n 256 5000n 256)
bdac dac 0 v = {ramp_zero} + {ramp_lsb}*v(code)
rdac dac in 1k

* known answer for the settling measures
* a 10 ns RC comes within 0.1 of a 2 ns ramp step 24.04 ns after the step starts; from
* a quarter of the step to a fortieth it takes 10 ln 10 ns, so its time constant reads
* 10 ns, and its quarter point lies 1.02 ns past 10 ln 4 ns, the dead time
rcheck dac check 2.5k
ccheck check 0 4p

.control
dc vcode 0 256 4
set failed = 0
let error=v(out)-v(in)
let last=length(error)-1
let offset_lo_mv=error[0]*1e3
let offset_hi_mv=error[last]*1e3
meas dc mid_error find error at=128
let offset_mid_mv=mid_error*1e3

* the first pass checks the bend measure on a tilted parabola over the 0.64 V span, which
* bends by 0.1024 at its middle
let parabola=0.2+0.5*(v(in)-v(in)[0])+(v(in)-v(in)[0])*(v(in)[last]-v(in))
foreach pass 1 2
  if $pass = 1
    let sample=parabola
  else
    let sample=error
  end
  let line=sample[0]+(sample[last]-sample[0])*(v(in)-v(in)[0])/(v(in)[last]-v(in)[0])
  let bend=vecmax(abs(sample-line))
  if $pass = 1
    if abs(bend-0.1024) > 1e-6
      echo "error: bend measure reads $&bend on a known parabola, 0.1024 expected"
      set failed = 1
    end
  end
end
let bend=bend/2.5e-3
set static=( $&offset_lo_mv $&offset_mid_mv $&offset_hi_mv $&bend )

* the first pass checks the settling measures on the RC
* the time constant, fitted to the tail of each step, and its dead time are the real-number
* model's; the worst step is kept
tran 0.1n 5000n 0 0.1n
set probes=( check out )
let settle_ns=0
let tau_ns=0
let dead_ns=0
foreach start 500n 750n 1500n 1750n 2500n 2750n 3500n 3750n 4500n 4750n
  foreach pass 1 2
    meas tran final avg v($probes[$pass]) from={$start+200n} to={$start+248n}
    let distance=abs(v($probes[$pass])-final)
    meas tran settled when distance=0.25m fall=last from=$start to={$start+248n}
    meas tran quarter when distance=0.625m fall=last from=$start to={$start+248n}
    meas tran fortieth when distance=62.5u fall=last from=$start to={$start+248n}
    meas tran drift max distance from={$start+200n} to={$start+248n}
    let delay=(settled-$start)*1e9
    let tau=(fortieth-quarter)*1e9/ln(10)
    let dead=(quarter-$start)*1e9-tau*ln(4)
    if $pass = 1
      if abs(delay-24.04) > 0.2
        echo "error: settling measure reads $&delay ns on a 10 ns RC, 24.04 ns expected"
        set failed = 1
      end
      if abs(tau-10) > 0.1 or abs(dead-1.02) > 0.1
        echo "error: fit reads $&tau ns and $&dead ns dead on a 10 ns RC, 10 and 1.02 expected"
        set failed = 1
      end
    else
      if tau > tau_ns
        let tau_ns=tau
        let dead_ns=dead
      end
      if drift > 0.1m
        echo "error: the output still moves 200 ns after the step at $start"
        set failed = 1
      end
      echo "step at $start settles in $&delay ns"
      if delay > settle_ns
        let settle_ns=delay
      end
    end
  end
end
let offset_lo_mv=$static[1]
let offset_mid_mv=$static[2]
let offset_hi_mv=$static[3]
let bend_lsb=$static[4]
if $failed = 0
  print settle_ns tau_ns dead_ns offset_lo_mv offset_mid_mv offset_hi_mv bend_lsb
end
.endc
.end
