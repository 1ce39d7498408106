.subckt pixel VDD PD RSTN SELN COL

* long reset to keep its off current at ff_hot well below 1 pA
xreset PD RSTN VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* lvt follower in the shared isolated p-well, body on COL
xfollow drain PD COL COL sky130_fd_pr__nfet_01v8_lvt W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

xselect drain SELN VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

.ends pixel
