.subckt dcinv VDD VSS IN OUT VBP VCP VCN EN ENB

* enables
xpe p1 ENB VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xne n1 EN VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* 5 uA load and its cascode, 0.25 V left on the source device
* lvt, to leave the bias replica's sink headroom at ss_cold, and wide, because at
* W = 4 um the cascode's knee held A under 46 dB at Y = 1.13 V at ss_hot
xps p2 VBP p1 VDD sky130_fd_pr__pfet_01v8_lvt W=8 L=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xpc OUT VCP p2 VDD sky130_fd_pr__pfet_01v8_lvt W=8 L=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16

* input and its cascode, 0.2 V left on the input device
xnc OUT VCN n2 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* a large input, because its flicker noise was most of the noise sampled at auto-zero
xni n2 IN n1 VSS sky130_fd_pr__nfet_01v8 W=6 L=0.6 ad=1.74 as=1.74 pd=12.58 ps=12.58

.ends dcinv

* K2: A's loads with a small input
.subckt dcinv_k2 VDD VSS IN OUT VBP VCP VCN EN ENB

* enables
xpe p1 ENB VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xne n1 EN VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* 5 uA load and its cascode, as in A
xps p2 VBP p1 VDD sky130_fd_pr__pfet_01v8_lvt W=8 L=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xpc OUT VCP p2 VDD sky130_fd_pr__pfet_01v8_lvt W=8 L=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16

* input and its cascode
* the input is small, because its gate loads K1's output
xnc OUT VCN n2 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xni n2 IN n1 VSS sky130_fd_pr__nfet_01v8 W=2 L=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends dcinv_k2

* K1: two to three times the current of the other stages, for the decision delay
* its nfet cascode runs fully on (gate at VDD) and is kept small, because its channel
* loads K1's output and sets much of the delay
.subckt dcinv_k1 VDD VSS IN OUT VBP VCP VCN EN ENB

* enables
xpe p1 ENB VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xne n1 EN VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* load and its cascode, 12 to 20 uA over the corners
* at half the length of the other stages' loads, which halves their capacitance on K1's
* output (5 ns of the decision delay at ss_hot, drawn); K1 needs neither their gain nor
* their range
xps p2 VBP p1 VDD sky130_fd_pr__pfet_01v8_lvt W=8 L=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xpc OUT VCP p2 VDD sky130_fd_pr__pfet_01v8_lvt W=8 L=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16

* input and its cascode
xnc OUT VCN n2 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xni n2 IN n1 VSS sky130_fd_pr__nfet_01v8 W=4 L=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58

.ends dcinv_k1
