.subckt inverter A Y VDD VSS
xn Y A VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xp Y A VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
.ends inverter

.subckt nand2 A B Y VDD VSS
xna Y A m VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xnb m B VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xpa Y A VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xpb Y B VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
.ends nand2

.subckt nor2 A B Y VDD VSS
xna Y A VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xnb Y B VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpa m A VDD VDD sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xpb Y B m VDD sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
.ends nor2

* about 1 ns at tt, from four long-channel inverters
.subckt lag A Y VDD VSS
xn1 a1 A VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xp1 a1 A VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xn2 a2 a1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xp2 a2 a1 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xn3 a3 a2 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xp3 a3 a2 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xn4 Y a3 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xp4 Y a3 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
.ends lag

* minimum devices to keep injection small
.subckt nswitch A B G VSS
xn A G B VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends nswitch

.subckt tgate A B G GB VDD VSS w=0.42
* lvt halves, because the standard pair leaves a gap near mid-supply at 1.7 V and -20 C
* (about 750 kohm at 0.9 V); only bottom plates sit on these, so their off current is harmless
xn A G B VSS sky130_fd_pr__nfet_01v8_lvt W={w} L=0.15 ad={0.29*w} as={0.29*w} pd={2*w+0.58} ps={2*w+0.58}
xp A GB B VDD sky130_fd_pr__pfet_01v8_lvt W={w} L=0.35 ad={0.29*w} as={0.29*w} pd={2*w+0.58} ps={2*w+0.58}
.ends tgate

* buffered gate and its complement
.subckt tgdrive IN G GB VDD VSS
xi1 IN GB VDD VSS inverter
xi2 GB G VDD VSS inverter
.ends tgdrive

* VREF side on only while REF and its lagged copy are both high, Y side only while
* both are low, so the two never conduct together
.subckt refdrive REF REFON YON YONB VDD VSS
xlag REF refd VDD VSS lag
xnand REF refd both VDD VSS nand2
xon both REFON VDD VSS inverter
xnor REF refd YON VDD VSS nor2
xyb YON YONB VDD VSS inverter
.ends refdrive

* the X-side plate must open before the Y-side one, so the Y side follows WR through a lag
.subckt wrdrive WR WX WY WYB VDD VSS
xbx WR wrb VDD VSS inverter
xx wrb WX VDD VSS inverter
xlag WR wrd VDD VSS lag
xby wrd WYB VDD VSS inverter
xy WYB WY VDD VSS inverter
.ends wrdrive
