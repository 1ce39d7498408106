olapex one four-pixel frame, full ramps, logic in the loop

.include $ROOT/top/olapex.spice
.include $ROOT/benches/models.inc
.model conv_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/frame.vvp"] delay=2n
.include $ROOT/benches/logic_harness.inc
.include $ROOT/benches/element.inc

* levels in nA, from near dark to near full scale
* they sit at the centres of codes 15, 90, 165 and 240 on the typical transfer of the
* schematic; the drawn element, whose gain is 5 % lower, gives codes 19, 91, 162 and 233
* at tt
.param level1=0.1313 level2=1.0844 level3=2.0332 level4=2.9810
vlight1 light1 0 {level1}
vlight2 light2 0 {level2}
vlight3 light3 0 {level3}
vlight4 light4 0 {level4}

* pixel p's cycle starts at 150 ns + (p - 1) x 366 ticks, and its CDS output is
* held on Y from read-back tick 96 until tick 107
.param cycle=18.3u readback=5.225u
.tran 10n 73.5u
.meas tran iph_0_1 param='level1*1n'
.meas tran iph_0_2 param='level2*1n'
.meas tran iph_0_3 param='level3*1n'
.meas tran iph_0_4 param='level4*1n'
.meas tran vs_0_1 find v(xtop.xcore.y) at={150n + readback}
.meas tran vs_0_2 find v(xtop.xcore.y) at={150n + cycle + readback}
.meas tran vs_0_3 find v(xtop.xcore.y) at={150n + 2*cycle + readback}
.meas tran vs_0_4 find v(xtop.xcore.y) at={150n + 3*cycle + readback}

* a decision before the ramp leaves its start code, half a tick after COMP rises,
* would store one code for every level
.param rampstart=5.425u
.meas tran eoc_1 when v(EOC)={vdd/2} fall=1 from=150n to={150n + cycle}
.meas tran eoc_2 when v(EOC)={vdd/2} fall=1 from={150n + cycle} to={150n + 2*cycle}
.meas tran eoc_3 when v(EOC)={vdd/2} fall=1 from={150n + 2*cycle} to={150n + 3*cycle}
.meas tran eoc_4 when v(EOC)={vdd/2} fall=1 from={150n + 3*cycle} to={150n + 4*cycle}
.meas tran early_eoc param='(eoc_1 < 150n + rampstart) + (eoc_2 < 150n + cycle + rampstart)
+ + (eoc_3 < 150n + 2*cycle + rampstart) + (eoc_4 < 150n + 3*cycle + rampstart)'

.save v(xtop.xcore.y) v(EOC) v(RAMP)
* at reltol 1e-3 the four codes stay at every corner and the CDS outputs move by 0.01 LSB
* at most against 1e-4, on the extracted element, and the run takes a third less time
.option klu reltol=1e-3

.end
