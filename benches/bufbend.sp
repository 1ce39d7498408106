ramp buffer static bend over the ramp range, one mismatch sample

.param mc_mm_switch=1

vsup vdda 0 {vdd}
.include $ROOT/benches/bias_lines.inc
xbuffer vdda 0 in out ibuf ramp_buffer
cload out 0 4p

.include $ROOT/benches/ramp.inc
vcode code 0 128
bdac dac 0 v = {ramp_zero} + {ramp_lsb}*v(code)
rdac dac in 1k

.control
dc vcode 0 255 1
let error=v(out)-v(in)
let last=length(error)-1
set failed = 0

* the first pass checks the bend measure on a tilted parabola over codes 0 to 255, which
* bends by 0.1016 at mid-range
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
    if abs(bend-0.1016) > 1e-5
      echo "error: bend measure reads $&bend on a known parabola, 0.1016 expected"
      set failed = 1
    end
  end
end
let bend_lsb=bend/2.5e-3
let offset_mv=error[128]*1e3
if $failed = 0
  print bend_lsb offset_mv
end
.endc
.end
