.subckt ramp_buffer VDD VSS IN OUT IB

* reference and bias branches
xmpb IB IB VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=2 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
xmpt NB IB VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=2 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
xmnb NB NB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpn CN IB VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=2 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
xmnp CP NB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* cascode gates
* each diode runs at a lower current density than its cascodes, so the excess gate
* drive leaves 0.2 to 0.3 V across the current sources below them
xmpc CP CP VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=2 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmnc CN CN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* tail, 16 x reference
xmt TAIL NB VSS VSS sky130_fd_pr__nfet_01v8 w=32 l=1 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74

* input pair
* native devices leave the tail near 0.38 V with the input at 0.49 V at ss_cold, and the
* pair never hands over to another, so the offset does not move along the ramp.
* each side is two 100 um halves, because the model bins end at 101 um and the native
* threshold mismatch needs the area for about 1 mV of offset sigma
xmi1 A IN TAIL VSS sky130_fd_pr__nfet_03v3_nvt w=100 l=0.9 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48
xmi1b A IN TAIL VSS sky130_fd_pr__nfet_03v3_nvt w=100 l=0.9 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48
xmi2 B OUT TAIL VSS sky130_fd_pr__nfet_03v3_nvt w=100 l=0.9 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48
xmi2b B OUT TAIL VSS sky130_fd_pr__nfet_03v3_nvt w=100 l=0.9 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48

* folding sources, 15 x reference
xmp1 A IB VDD VDD sky130_fd_pr__pfet_01v8 w=240 l=2 nf=24 ad=34.8 as=37.7 pd=246.96 ps=267.54
xmp2 B IB VDD VDD sky130_fd_pr__pfet_01v8 w=240 l=2 nf=24 ad=34.8 as=37.7 pd=246.96 ps=267.54

* cascodes
xmc1 C CP A VDD sky130_fd_pr__pfet_01v8 w=24 l=0.5 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74
xmc2 OUT CP B VDD sky130_fd_pr__pfet_01v8 w=24 l=0.5 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74
xmn3 C CN D VSS sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmn4 OUT CN E VSS sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* wide-swing mirror
* kept at L = 1, since the gate capacitance on C sets the second pole
xmn1 D C VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=1 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
xmn2 E C VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=1 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16

.ends ramp_buffer
