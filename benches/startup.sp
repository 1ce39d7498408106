bias generator start-up from 1 us and 1 ms supply ramps

* fast ramp
vfast sfast 0 pwl(0 0 1u {vdd})
xfast sfast 0 vcnf vbnf ibf bias_gen
xbuff sfast 0 inf outf ibf ramp_buffer
vinf srcf 0 0.8
rinf srcf inf 1k
coutf outf 0 4p
cvcnf vcnf 0 0.5p
cvbnf vbnf 0 0.5p

* slow ramp
vslow sslow 0 pwl(0 0 1m {vdd})
xslow sslow 0 vcns vbns ibs bias_gen
xbufs sslow 0 ins outs ibs ramp_buffer
vins srcs 0 0.8
rins srcs ins 1k
couts outs 0 4p
cvcns vcns 0 0.5p
cvbns vbns 0 0.5p

* known answers for the settling measure
* a 2 us RC comes within 2% of its final value 7.445 us after the 90% point of the fast ramp
* and 82.00 us after that of the slow one, where it lags the ramp by 2 us
rcheckf sfast checkf 200k
ccheckf checkf 0 10p
rchecks sslow checks 200k
cchecks checks 0 10p

.control
* the core resistor voltage stands for the reference current
set supplies=( sfast sslow )
set checks=( checkf checks )
set cores=( xfast.xloop.rs xslow.xloop.rs )
set steps=( 2n 20n )
set maxsteps=( 10n 100n )
set ends=( 40u 1.04m )
set finals=( 35u 1.03m )
set expected=( 7.445 82.00 )
set failed = 0

foreach ramp 1 2
  tran $steps[$ramp] $ends[$ramp] 0 $maxsteps[$ramp]
  meas tran supply find v($supplies[$ramp]) at=$finals[$ramp]
  let level=0.9*supply
  meas tran rise90 when v($supplies[$ramp])=$&level rise=1

  * the first pass checks the measure on the RC
  set probes=( $checks[$ramp] $cores[$ramp] )
  foreach pass 1 2
    meas tran final avg v($probes[$pass]) from=$finals[$ramp] to=$ends[$ramp]
    let distance=abs(v($probes[$pass])/final-1)
    meas tran within when distance=0.02 fall=last
    meas tran drift max distance from=$finals[$ramp] to=$ends[$ramp]
    let delay=(within-rise90)*1e6
    if $pass = 1
      let known=$expected[$ramp]
      if abs(delay-known) > 0.05
        echo "error: settling measure reads $&delay us on a 2 us RC, $&known us expected"
        set failed = 1
      end
    else
      if final < 0.05 or drift > 0.002
        echo "error: the reference did not start or still moves at the end of ramp $ramp"
        set failed = 1
      end
      * a reference already within 2% at the 90% point settled at once
      if delay < 0
        let delay=0
      end
      set settled$ramp=$&delay
    end
  end
end

let settle_fast_us=$settled1
let settle_slow_us=$settled2
let settle_us=settle_fast_us
if settle_slow_us > settle_us
  let settle_us=settle_slow_us
end
if $failed = 0
  print settle_fast_us settle_slow_us settle_us
end
.endc
.end
