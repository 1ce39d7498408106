.subckt pe_bias VDD VSS VBN VCN VBP VCP
* a replica of a gain stage's enable, source and cascode devices at 5 uA; the cascode
* gate sits xbnc's 1 uA times xbr below the source gate, which leaves about 0.25 V across
* every source device, and both lines follow VDD wherever it is in the array
* the pfets are lvt so that VCP stays 0.5 V or more above ground at ss_cold, where a
* standard pfet's threshold near 1.2 V would leave the sink in triode
xbe bp1 VSS VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbs bp2 VBP bp1 VDD sky130_fd_pr__pfet_01v8_lvt W=8 L=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xbc VBP VCP bp2 VDD sky130_fd_pr__pfet_01v8_lvt W=8 L=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16

* sinks, five copies of the column sink
* in moderate inversion, so that the stage current falls with a rise of VSS against VBN
* as steeply as K1's input current and K1's trip point holds against the ramp. Four pull
* on VBP itself, because below xbr a ground step first had to slew VCP, and K1 tripped on
* the step before VBP followed
xbn VBP VBN VSS VSS sky130_fd_pr__nfet_01v8 W=1.32 L=2 ad=0.383 as=0.383 pd=3.22 ps=3.22 m=4
xbnc VCP VBN VSS VSS sky130_fd_pr__nfet_01v8 W=1.32 L=2 ad=0.383 as=0.383 pd=3.22 ps=3.22
xbr VBP VCP VSS sky130_fd_pr__res_high_po w=0.35 l=245

* bypass
* MIM units, because a pfet gate 0.5 to 0.9 V below VDD is hardly inverted; on VSS, so
* that a ground step reaches VBP at once, while the loads' own gates carry it with VDD
xcbp VBP VSS sky130_fd_pr__cap_mim_m3_1 W=7 L=7
xccp VCP VSS sky130_fd_pr__cap_mim_m3_1 W=7 L=7
xccn VSS VCN VSS VSS sky130_fd_pr__nfet_01v8 W=5 L=4 ad=1.45 as=1.45 pd=10.58 ps=10.58

.ends pe_bias
