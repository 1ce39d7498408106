* minimum devices to keep injection small
.subckt nswitch A B G VSS
xn A G B VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends nswitch

* K1's auto-zero, because its resistance with the top plate of C is a second pole of
* K1's auto-zero loop (40 deg of margin at ss_cold with the minimum standard device)
* L = 0.3 um, because at 0.15 um the lvt device's leakage onto Z over a conversion
* grows with the voltage across it (16 to 43 pA at ff_hot), which bends the transfer
.subckt nswitch_lvt A B G VSS
xn A G B VSS sky130_fd_pr__nfet_01v8_lvt W=1.26 L=0.3 ad=0.365 as=0.365 pd=3.1 ps=3.1
.ends nswitch_lvt

.subckt tgate A B G GB VDD VSS
* lvt halves, because the standard pair leaves a gap near mid-supply at 1.7 V and -20 C
* (about 750 kohm at 0.9 V); only bottom plates sit on these, so their off current is harmless
xn A G B VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xp A GB B VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends tgate

* wide, for the ramp into C, because its resistance with C delays every ramp step
.subckt tgate_wide A B G GB VDD VSS
xn A G B VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp A GB B VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends tgate_wide

* buffered gate and its complement
.subckt tgdrive IN G GB VDD VSS
xi1 IN VSS VSS VDD VDD GB sky130_fd_sc_hd__inv_1
xi2 GB VSS VSS VDD VDD G sky130_fd_sc_hd__inv_1
.ends tgdrive

* VREF side on only while REF and its lagged copy are both high, Y side only while
* both are low, so the two never conduct together
* the lag is two delay buffers, about 0.7 ns at tt and 0.6 ns at ff_hot
.subckt refdrive REF REFON YON YONB VDD VSS
xlag1 REF VSS VSS VDD VDD refm sky130_fd_sc_hd__clkdlybuf4s50_1
xlag2 refm VSS VSS VDD VDD refd sky130_fd_sc_hd__clkdlybuf4s50_1
xnand REF refd VSS VSS VDD VDD both sky130_fd_sc_hd__nand2_1
xon both VSS VSS VDD VDD REFON sky130_fd_sc_hd__inv_1
xnor REF refd VSS VSS VDD VDD YON sky130_fd_sc_hd__nor2_1
xyb YON VSS VSS VDD VDD YONB sky130_fd_sc_hd__inv_1
.ends refdrive

* the X-side plate must open before the Y-side one, so the Y side follows WR through a lag
.subckt wrdrive WR WX WY WYB VDD VSS
xbx WR VSS VSS VDD VDD wrb sky130_fd_sc_hd__inv_1
xx wrb VSS VSS VDD VDD WX sky130_fd_sc_hd__inv_1
xlag1 WR VSS VSS VDD VDD wrm sky130_fd_sc_hd__clkdlybuf4s50_1
xlag2 wrm VSS VSS VDD VDD wrd sky130_fd_sc_hd__clkdlybuf4s50_1
xby wrd VSS VSS VDD VDD WYB sky130_fd_sc_hd__inv_1
xy WYB VSS VSS VDD VDD WY sky130_fd_sc_hd__inv_1
.ends wrdrive
