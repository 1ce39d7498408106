olapex code error, nine levels on pixel 1 in 24-code windows, logic in the loop

.include $ROOT/top/olapex.spice
.include $ROOT/benches/models.inc
.model conv_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/codes.vvp"] delay=2n
.include $ROOT/benches/logic_harness.inc
.include $ROOT/benches/element.inc

* levels in nA at the centres of codes 20 to 236 in steps of 27 on the typical transfer
* of the drawn element: Y at read-back of this bench at tt (76.8 codes a nanoampere),
* the comparator's offset of 4.0 codes (compdelay) and the buffer's offset from bufstep,
* all on the extracted element at commit ddc2a02; the other corners are left where they fall
* each window starts 12 codes above its level's code
.param level0=0.1681 level1=0.5194 level2=0.8713 level3=1.2230 level4=1.5740
+ level5=1.9245 level6=2.2749 level7=2.6255 level8=2.9762

* a windowed cycle is 135 ticks from 150 ns, and the level steps in its reset
.param cycle=6.75u step=250n readback=5.225u
vlight1 light1 0 pwl(0 {level0}
+ {step + cycle} {level0} {step + cycle + 10n} {level1}
+ {step + 2*cycle} {level1} {step + 2*cycle + 10n} {level2}
+ {step + 3*cycle} {level2} {step + 3*cycle + 10n} {level3}
+ {step + 4*cycle} {level3} {step + 4*cycle + 10n} {level4}
+ {step + 5*cycle} {level4} {step + 5*cycle + 10n} {level5}
+ {step + 6*cycle} {level5} {step + 6*cycle + 10n} {level6}
+ {step + 7*cycle} {level6} {step + 7*cycle + 10n} {level7}
+ {step + 8*cycle} {level7} {step + 8*cycle + 10n} {level8})
vlight2 light2 0 0
vlight3 light3 0 0
vlight4 light4 0 0

.tran 10n 61u
.option klu
.save v(xtop.xcore.y) v(EOC) v(RAMP)

.meas tran iph_0_1 param='level0*1n'
.meas tran iph_1_1 param='level1*1n'
.meas tran iph_2_1 param='level2*1n'
.meas tran iph_3_1 param='level3*1n'
.meas tran iph_4_1 param='level4*1n'
.meas tran iph_5_1 param='level5*1n'
.meas tran iph_6_1 param='level6*1n'
.meas tran iph_7_1 param='level7*1n'
.meas tran iph_8_1 param='level8*1n'
.meas tran vs_0_1 find v(xtop.xcore.y) at={150n + 0*cycle + readback}
.meas tran vs_1_1 find v(xtop.xcore.y) at={150n + 1*cycle + readback}
.meas tran vs_2_1 find v(xtop.xcore.y) at={150n + 2*cycle + readback}
.meas tran vs_3_1 find v(xtop.xcore.y) at={150n + 3*cycle + readback}
.meas tran vs_4_1 find v(xtop.xcore.y) at={150n + 4*cycle + readback}
.meas tran vs_5_1 find v(xtop.xcore.y) at={150n + 5*cycle + readback}
.meas tran vs_6_1 find v(xtop.xcore.y) at={150n + 6*cycle + readback}
.meas tran vs_7_1 find v(xtop.xcore.y) at={150n + 7*cycle + readback}
.meas tran vs_8_1 find v(xtop.xcore.y) at={150n + 8*cycle + readback}

.end
