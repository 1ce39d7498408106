* bias lines for pe_core from bench currents into the bias generator's replica branches

.subckt pe_bias_stub VDD VSS VBP VCP VCN VCP1 VCN1 VBN

* VBP: enable and load devices of the gain stage, 5 uA
ibp VBP VSS 5u
xbpen bp1 VSS VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbp VBP VBP bp1 VDD sky130_fd_pr__pfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* VCP and VCP1: 50 kohm under the enable leaves 0.25 V on the load device
icp VCP VSS 5u
xcpen cp1 VSS VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcpr cp1 cp2 VSS sky130_fd_pr__res_high_po W=0.35 L=49
xcp VCP VCP cp2 VDD sky130_fd_pr__pfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
icp1 VCP1 VSS 5u
xcp1en cq1 VSS VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcp1r cq1 cq2 VSS sky130_fd_pr__res_high_po W=0.35 L=49
xcp1 VCP1 VCP1 cq2 VDD sky130_fd_pr__pfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* VCN: 42 kohm over the enable leaves 0.21 V on the input device
icn VDD VCN 5u
xcn VCN VCN cn2 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcnr cn1 cn2 VSS sky130_fd_pr__res_high_po W=0.35 L=42
xcnen cn1 VDD VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* VCN1 at the rail runs K1's nfet cascode fully on
rcn1 VDD VCN1 1k

* VBN: column sink, 1 uA
ibn VDD VBN 1u
xbn VBN VBN VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=4 ad=0.145 as=0.145 pd=1.58 ps=1.58

.ends pe_bias_stub
