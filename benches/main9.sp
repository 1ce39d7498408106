olapex nine-level staircase on four pixels, full ramps, logic in the loop

.include $ROOT/top/olapex.spice
.include $ROOT/benches/models.inc
.model conv_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/main9.vvp"] delay=2n
.include $ROOT/benches/logic_harness.inc
.include $ROOT/benches/element.inc

* levels in nA at the centres of codes 20 to 236 in steps of 27 on the typical
* transfer of the schematic, each 0.3 code below its code in read-back terms, one a
* frame; the drawn element, whose gain is 5 % lower, gives codes 24 to 230 at tt
.param level0=0.1951 level1=0.5385 level2=0.8815 level3=1.2239 level4=1.5656
+ level5=1.9069 level6=2.2482 level7=2.5893 level8=2.9305

* pixel p's cycle in frame f starts at 150 ns + (4 f + p - 1) x 366 ticks, and
* each pixel's level steps 100 ns into its own reset
.param cycle=18.3u frame=73.2u readback=5.225u
.param step1={250n + 0*cycle}
.param step2={250n + 1*cycle}
.param step3={250n + 2*cycle}
.param step4={250n + 3*cycle}
vlight1 light1 0 pwl(0 {level0}
+ {step1 + 1*frame} {level0} {step1 + 1*frame + 10n} {level1}
+ {step1 + 2*frame} {level1} {step1 + 2*frame + 10n} {level2}
+ {step1 + 3*frame} {level2} {step1 + 3*frame + 10n} {level3}
+ {step1 + 4*frame} {level3} {step1 + 4*frame + 10n} {level4}
+ {step1 + 5*frame} {level4} {step1 + 5*frame + 10n} {level5}
+ {step1 + 6*frame} {level5} {step1 + 6*frame + 10n} {level6}
+ {step1 + 7*frame} {level6} {step1 + 7*frame + 10n} {level7}
+ {step1 + 8*frame} {level7} {step1 + 8*frame + 10n} {level8})
vlight2 light2 0 pwl(0 {level0}
+ {step2 + 1*frame} {level0} {step2 + 1*frame + 10n} {level1}
+ {step2 + 2*frame} {level1} {step2 + 2*frame + 10n} {level2}
+ {step2 + 3*frame} {level2} {step2 + 3*frame + 10n} {level3}
+ {step2 + 4*frame} {level3} {step2 + 4*frame + 10n} {level4}
+ {step2 + 5*frame} {level4} {step2 + 5*frame + 10n} {level5}
+ {step2 + 6*frame} {level5} {step2 + 6*frame + 10n} {level6}
+ {step2 + 7*frame} {level6} {step2 + 7*frame + 10n} {level7}
+ {step2 + 8*frame} {level7} {step2 + 8*frame + 10n} {level8})
vlight3 light3 0 pwl(0 {level0}
+ {step3 + 1*frame} {level0} {step3 + 1*frame + 10n} {level1}
+ {step3 + 2*frame} {level1} {step3 + 2*frame + 10n} {level2}
+ {step3 + 3*frame} {level2} {step3 + 3*frame + 10n} {level3}
+ {step3 + 4*frame} {level3} {step3 + 4*frame + 10n} {level4}
+ {step3 + 5*frame} {level4} {step3 + 5*frame + 10n} {level5}
+ {step3 + 6*frame} {level5} {step3 + 6*frame + 10n} {level6}
+ {step3 + 7*frame} {level6} {step3 + 7*frame + 10n} {level7}
+ {step3 + 8*frame} {level7} {step3 + 8*frame + 10n} {level8})
vlight4 light4 0 pwl(0 {level0}
+ {step4 + 1*frame} {level0} {step4 + 1*frame + 10n} {level1}
+ {step4 + 2*frame} {level1} {step4 + 2*frame + 10n} {level2}
+ {step4 + 3*frame} {level2} {step4 + 3*frame + 10n} {level3}
+ {step4 + 4*frame} {level3} {step4 + 4*frame + 10n} {level4}
+ {step4 + 5*frame} {level4} {step4 + 5*frame + 10n} {level5}
+ {step4 + 6*frame} {level5} {step4 + 6*frame + 10n} {level6}
+ {step4 + 7*frame} {level6} {step4 + 7*frame + 10n} {level7}
+ {step4 + 8*frame} {level7} {step4 + 8*frame + 10n} {level8})

.tran 10n 659.1u
* the code benches hold the CDS outputs to reltol 1e-4 at every corner; here, at tt, they
* move by 0.013 LSB at most at 1e-3, the codes stay, and the run takes a third less time
.option klu reltol=1e-3
.save v(xtop.xcore.y) v(EOC)

.meas tran iph_0_1 param='level0*1n'
.meas tran iph_0_2 param='level0*1n'
.meas tran iph_0_3 param='level0*1n'
.meas tran iph_0_4 param='level0*1n'
.meas tran iph_1_1 param='level1*1n'
.meas tran iph_1_2 param='level1*1n'
.meas tran iph_1_3 param='level1*1n'
.meas tran iph_1_4 param='level1*1n'
.meas tran iph_2_1 param='level2*1n'
.meas tran iph_2_2 param='level2*1n'
.meas tran iph_2_3 param='level2*1n'
.meas tran iph_2_4 param='level2*1n'
.meas tran iph_3_1 param='level3*1n'
.meas tran iph_3_2 param='level3*1n'
.meas tran iph_3_3 param='level3*1n'
.meas tran iph_3_4 param='level3*1n'
.meas tran iph_4_1 param='level4*1n'
.meas tran iph_4_2 param='level4*1n'
.meas tran iph_4_3 param='level4*1n'
.meas tran iph_4_4 param='level4*1n'
.meas tran iph_5_1 param='level5*1n'
.meas tran iph_5_2 param='level5*1n'
.meas tran iph_5_3 param='level5*1n'
.meas tran iph_5_4 param='level5*1n'
.meas tran iph_6_1 param='level6*1n'
.meas tran iph_6_2 param='level6*1n'
.meas tran iph_6_3 param='level6*1n'
.meas tran iph_6_4 param='level6*1n'
.meas tran iph_7_1 param='level7*1n'
.meas tran iph_7_2 param='level7*1n'
.meas tran iph_7_3 param='level7*1n'
.meas tran iph_7_4 param='level7*1n'
.meas tran iph_8_1 param='level8*1n'
.meas tran iph_8_2 param='level8*1n'
.meas tran iph_8_3 param='level8*1n'
.meas tran iph_8_4 param='level8*1n'
.meas tran vs_0_1 find v(xtop.xcore.y) at={150n + 0*frame + 0*cycle + readback}
.meas tran vs_0_2 find v(xtop.xcore.y) at={150n + 0*frame + 1*cycle + readback}
.meas tran vs_0_3 find v(xtop.xcore.y) at={150n + 0*frame + 2*cycle + readback}
.meas tran vs_0_4 find v(xtop.xcore.y) at={150n + 0*frame + 3*cycle + readback}
.meas tran vs_1_1 find v(xtop.xcore.y) at={150n + 1*frame + 0*cycle + readback}
.meas tran vs_1_2 find v(xtop.xcore.y) at={150n + 1*frame + 1*cycle + readback}
.meas tran vs_1_3 find v(xtop.xcore.y) at={150n + 1*frame + 2*cycle + readback}
.meas tran vs_1_4 find v(xtop.xcore.y) at={150n + 1*frame + 3*cycle + readback}
.meas tran vs_2_1 find v(xtop.xcore.y) at={150n + 2*frame + 0*cycle + readback}
.meas tran vs_2_2 find v(xtop.xcore.y) at={150n + 2*frame + 1*cycle + readback}
.meas tran vs_2_3 find v(xtop.xcore.y) at={150n + 2*frame + 2*cycle + readback}
.meas tran vs_2_4 find v(xtop.xcore.y) at={150n + 2*frame + 3*cycle + readback}
.meas tran vs_3_1 find v(xtop.xcore.y) at={150n + 3*frame + 0*cycle + readback}
.meas tran vs_3_2 find v(xtop.xcore.y) at={150n + 3*frame + 1*cycle + readback}
.meas tran vs_3_3 find v(xtop.xcore.y) at={150n + 3*frame + 2*cycle + readback}
.meas tran vs_3_4 find v(xtop.xcore.y) at={150n + 3*frame + 3*cycle + readback}
.meas tran vs_4_1 find v(xtop.xcore.y) at={150n + 4*frame + 0*cycle + readback}
.meas tran vs_4_2 find v(xtop.xcore.y) at={150n + 4*frame + 1*cycle + readback}
.meas tran vs_4_3 find v(xtop.xcore.y) at={150n + 4*frame + 2*cycle + readback}
.meas tran vs_4_4 find v(xtop.xcore.y) at={150n + 4*frame + 3*cycle + readback}
.meas tran vs_5_1 find v(xtop.xcore.y) at={150n + 5*frame + 0*cycle + readback}
.meas tran vs_5_2 find v(xtop.xcore.y) at={150n + 5*frame + 1*cycle + readback}
.meas tran vs_5_3 find v(xtop.xcore.y) at={150n + 5*frame + 2*cycle + readback}
.meas tran vs_5_4 find v(xtop.xcore.y) at={150n + 5*frame + 3*cycle + readback}
.meas tran vs_6_1 find v(xtop.xcore.y) at={150n + 6*frame + 0*cycle + readback}
.meas tran vs_6_2 find v(xtop.xcore.y) at={150n + 6*frame + 1*cycle + readback}
.meas tran vs_6_3 find v(xtop.xcore.y) at={150n + 6*frame + 2*cycle + readback}
.meas tran vs_6_4 find v(xtop.xcore.y) at={150n + 6*frame + 3*cycle + readback}
.meas tran vs_7_1 find v(xtop.xcore.y) at={150n + 7*frame + 0*cycle + readback}
.meas tran vs_7_2 find v(xtop.xcore.y) at={150n + 7*frame + 1*cycle + readback}
.meas tran vs_7_3 find v(xtop.xcore.y) at={150n + 7*frame + 2*cycle + readback}
.meas tran vs_7_4 find v(xtop.xcore.y) at={150n + 7*frame + 3*cycle + readback}
.meas tran vs_8_1 find v(xtop.xcore.y) at={150n + 8*frame + 0*cycle + readback}
.meas tran vs_8_2 find v(xtop.xcore.y) at={150n + 8*frame + 1*cycle + readback}
.meas tran vs_8_3 find v(xtop.xcore.y) at={150n + 8*frame + 2*cycle + readback}
.meas tran vs_8_4 find v(xtop.xcore.y) at={150n + 8*frame + 3*cycle + readback}

.end
