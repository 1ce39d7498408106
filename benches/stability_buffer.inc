* ramp buffer in unity gain into 4 pF
* the feedback input is the output node inside the cell, so the loop cannot be opened;
* the loop gain is taken from the closed loop as T = H/(1-H), with H = out/in at the pin
vbufsup bufsup 0 {vdd}
xbufbias bufsup 0 bufvbp bufvcp bufvcn bufvcp1 bufvcn1 bufvbn bufib bias_gen
xbufloop bufsup 0 bufin bufout bufib ramp_buffer
cbufload bufout 0 4p
vbufdac bufdac 0 dc 0.81 ac 1
rbufdac bufdac bufin 1k
cbufvbp bufvbp 0 0.5p
cbufvcp bufvcp 0 0.5p
cbufvcn bufvcn 0 0.5p
cbufvcp1 bufvcp1 0 0.5p
cbufvcn1 bufvcn1 0 0.5p
cbufvbn bufvbn 0 0.5p

* known answer for the margin measure
* two poles at 1 kHz and 1 MHz with a gain of 1000 give 51.90 deg in unity gain
vbufchk bufchkin 0 dc 0 ac 1
gbufchk1 bufchk1 0 bufchkout bufchkin 1m
rbufchk1 bufchk1 0 1meg
cbufchk1 bufchk1 0 159.155p
gbufchk2 bufchkout 0 0 bufchk1 1m
rbufchk2 bufchkout 0 1k
cbufchk2 bufchkout 0 159.155p

.control
* worst phase margin over the ramp range; the first pass checks the measure on the known loop
set buf_worst=180
set buf_inputs=( bufchkin bufin )
set buf_outputs=( bufchkout bufout )
foreach level 0.49 0.81 1.13
  alter vbufdac dc=$level
  ac dec 50 1k 10g
  foreach pass 1 2
    let buf_closed=v($buf_outputs[$pass])/v($buf_inputs[$pass])
    let buf_loop=buf_closed/(1-buf_closed)
    let buf_gain=abs(buf_loop)
    let buf_lag=cph(buf_loop)*180/pi
    meas ac buf_ugf when buf_gain=1 fall=1
    meas ac buf_lag_ugf find buf_lag at=buf_ugf
    let buf_margin=180+buf_lag_ugf
    if $pass = 1
      if abs(buf_margin-51.90) > 0.1
        echo "error: margin measure reads $&buf_margin deg on a known loop, 51.90 deg expected"
      end
    else
      echo "ramp buffer at $level V: unity gain at $&buf_ugf Hz, phase margin $&buf_margin deg"
      let buf_prior=$buf_worst
      if buf_margin < buf_prior
        set buf_worst=$&buf_margin
      end
    end
  end
end
let buf_pm_deg=$buf_worst
print buf_pm_deg
.endc
