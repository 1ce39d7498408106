olapex element supply current over a four-pixel frame, full ramps, logic in the loop

.include $ROOT/top/olapex.spice
.include $ROOT/benches/models.inc
.model conv_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/supply.vvp"] delay=2n
.include $ROOT/benches/logic_harness.inc
.include $ROOT/benches/element.inc

* dark pixels keep the comparator on for the longest time
vlight1 light1 0 0
vlight2 light2 0 0
vlight3 light3 0 0
vlight4 light4 0 0

* the frame runs from 150 ns for four cycles of 366 ticks
* an average current needs neither the tight tolerance of the code benches nor the trtol
* of 1 that ngspice sets in a deck with XSPICE devices; the average moves by 0.02%, and
* the run takes 40% less time
.tran 10n 73.5u
.option klu reltol=1e-3 xtrtol=7
.save i(vdd) v(EOC)
.meas tran ivdd avg i(vdd) from=150n to=73.35u
.meas tran avg_ua param='-ivdd*1e6'

.end
