.subckt bias_gen VDD VSS VCN VBN IBUF
xloop VDD VSS VCN VBN IBUF PG PG bias_gen_loop
.ends bias_gen

* the core's loop is closed outside, at the gate of xm4, so that a bench can open it there
.subckt bias_gen_loop VDD VSS VCN VBN IBUF PG PGLOOP

* constant-gm core, 5 uA a branch
* xm2 is eight times xm1, so xr1 alone sets gm of xm1 (59 to 73 uS over the corners)
xm1 N1 N1 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm2 PG N1 RS VSS sky130_fd_pr__nfet_01v8 w=32 l=2 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74
xr1 RS VSS VSS sky130_fd_pr__res_high_po w=1 l=60
xm3 PG PG VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=2 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
xm4 N1 PGLOOP VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=2 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16

* start-up
* xms1 and xms1b are a weak pull-up of under 1 uA, so xms2 holds S low and xms3 off once
* the core carries its current; with no current S rises and xms3 pulls the pfet gates down
xms1 SP VSS VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=8 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xms1b S VSS SP VDD sky130_fd_pr__pfet_01v8 w=0.42 l=8 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xms2 S N1 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xms3 PG S VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ramp buffer reference, twice the core
xmo1 IBUF N1 VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* column sink line, 1 uA
* xmo5 has the shape of the element's sinks, in moderate inversion (pe_bias)
xmo4 VBNI PG VDD VDD sky130_fd_pr__pfet_01v8 w=1.6 l=2 nf=1 ad=0.464 as=0.464 pd=3.78 ps=3.78
xmo5 VBNI VBNI VSS VSS sky130_fd_pr__nfet_01v8 w=1.32 l=2 nf=1 ad=0.383 as=0.383 pd=3.22 ps=3.22

* nfet cascode line
* a replica of a gain stage's enable, cascode and input devices at 5 uA, with a high-po
* resistor in place of the input device, so the drop tracks the 0.1 V across xr1 over
* resistor corners: 43 kohm leaves 0.21 V on the input device
xmo10 VCNI PG VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=2 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
xmo11 VCNI VCNI CN2 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xr4 CN1 CN2 VSS sky130_fd_pr__res_high_po w=0.35 l=42
xmo11e CN1 VDD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* line filters
* a long lvt device in triode (0.5 to 1.5 Mohm) and 8 pF take the generator's own noise
* off the lines above a few tens of kHz, where the CDS samples no longer cancel it (it was
* 0.26 of the 0.63 mV at the CDS output at tt); the lines carry gates only, so nothing
* drops across them. VCN's is a pfet, because an nfet with its gate at VDD is nearly off
* 1 V below VDD at ss_cold
xrcn VCNI VSS VCN VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=10 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xrbn VBNI VDD VBN VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xcvcn VSS VCN VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=10
xcvbn VSS VBN VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=10

.ends bias_gen_loop
