.subckt pe_bias VDD VSS VBN VCN VBP VCP
* a replica of a gain stage's enable, source and cascode devices at 5 uA; the cascode
* gate sits I x R below the source gate, which leaves about 0.25 V across every source
* device, and both lines follow VDD wherever it is in the array
* the pfets are lvt so that VCP stays 0.5 V or more above ground at ss_cold, where a
* standard pfet's threshold near 1.2 V would leave the sink in triode
xbe bp1 VSS VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbs bp2 VBP bp1 VDD sky130_fd_pr__pfet_01v8_lvt W=8 L=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xbc VBP VCP bp2 VDD sky130_fd_pr__pfet_01v8_lvt W=8 L=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xbr VBP VCP VSS sky130_fd_pr__res_high_po w=0.35 l=49
* five copies of the column sink, so that the mirror ratio holds without a narrow-width
* error and the stage current tracks the generator's nfet cascode replica
xbn VCP VBN VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=5

* bypass, to VDD for the pfet lines so that they follow a supply step
* MIM units, because a pfet gate 0.5 to 0.9 V below VDD is hardly inverted
xcbp VBP VDD sky130_fd_pr__cap_mim_m3_1 W=7 L=7
xccp VCP VDD sky130_fd_pr__cap_mim_m3_1 W=7 L=7
xccn VSS VCN VSS VSS sky130_fd_pr__nfet_01v8 W=5 L=4 ad=1.45 as=1.45 pd=10.58 ps=10.58

.ends pe_bias
