.subckt pe_core VDD VSS PD1 PD2 PD3 PD4 RSTN1 RSTN2 RSTN3 RSTN4 SELN1 SELN2 SELN3 SELN4
+ ACQ AZ REF WR1 WR2 WR3 WR4 ENA RD CRST CONV ENK COMP VREF RAMP VCN VBN EOC

* pixels
xpix1 VDD PD1 RSTN1 SELN1 COL pixel
xpix2 VDD PD2 RSTN2 SELN2 COL pixel
xpix3 VDD PD3 RSTN3 SELN3 COL pixel
xpix4 VDD PD4 RSTN4 SELN4 COL pixel

* column sink, 1 uA, in the shape of the bias replica's sinks (pe_bias)
xsink COL VBN VSS VSS sky130_fd_pr__nfet_01v8 W=1.32 L=2 ad=0.383 as=0.383 pd=3.22 ps=3.22

* load bias on the element's own supply
xbias VDD VSS VBN VCN VBP VCP pe_bias

* phase drivers
xdacq ACQ acqon acqoff VDD VSS tgdrive
xdaz AZ azon azoff VDD VSS tgdrive
xdref REF refon yson ysoff VDD VSS refdrive
xdwr1 WR1 wx1 wy1 wyb1 VDD VSS wrdrive
xdwr2 WR2 wx2 wy2 wyb2 VDD VSS wrdrive
xdwr3 WR3 wx3 wy3 wyb3 VDD VSS wrdrive
xdwr4 WR4 wx4 wy4 wyb4 VDD VSS wrdrive
xdena ENA enaon enaoff VDD VSS tgdrive
xdrd RD rdon rdoff VDD VSS tgdrive
xdcrst CRST crston crstoff VDD VSS tgdrive
xdconv CONV convon convoff VDD VSS tgdrive
xdenk ENK enkon enkoff VDD VSS tgdrive

* C, top plate on Z, bottom plate switched between COL, Y and RAMP
xc Z plate sky130_fd_pr__cap_mim_m3_1 W=9.85 L=9.85
xsacq plate COL acqon acqoff VDD VSS tgate
xsrd plate Y rdon rdoff VDD VSS tgate
xsconv plate RAMP convon convoff VDD VSS tgate_wide
xsx Z X acqon VSS nswitch

* amplifier A and its auto-zero
xa VDD VSS X Y VBP VCP VCN enaon enaoff dcinv
xsaz X Y azon VSS nswitch

* state capacitors, top plates on X, bottom plates on the shared node YS
xcs1 X1 B1 sky130_fd_pr__cap_mim_m3_1 W=9.85 L=9.85
xcs2 X2 B2 sky130_fd_pr__cap_mim_m3_1 W=9.85 L=9.85
xcs3 X3 B3 sky130_fd_pr__cap_mim_m3_1 W=9.85 L=9.85
xcs4 X4 B4 sky130_fd_pr__cap_mim_m3_1 W=9.85 L=9.85
xsx1 X1 X wx1 VSS nswitch
xsx2 X2 X wx2 VSS nswitch
xsx3 X3 X wx3 VSS nswitch
xsx4 X4 X wx4 VSS nswitch
xsy1 B1 YS wy1 wyb1 VDD VSS tgate
xsy2 B2 YS wy2 wyb2 VDD VSS tgate
xsy3 B3 YS wy3 wyb3 VDD VSS tgate
xsy4 B4 YS wy4 wyb4 VDD VSS tgate

* idle state capacitors held at VREF
* a floating C_S drifts until its X plate goes below ground and opens its X-side
* switch, which then leaks from X with the signal on Y; hold it while its pixel is in
* reset and WR is low, which leaves C_S alone from t1 to read-back
xclr1 RSTN1 WR1 VSS VSS VDD VDD clear1 sky130_fd_sc_hd__nor2_1
xsxc1 X1 VREF clear1 VSS nswitch
xsyc1 B1 VREF clear1 VSS nswitch
xclr2 RSTN2 WR2 VSS VSS VDD VDD clear2 sky130_fd_sc_hd__nor2_1
xsxc2 X2 VREF clear2 VSS nswitch
xsyc2 B2 VREF clear2 VSS nswitch
xclr3 RSTN3 WR3 VSS VSS VDD VDD clear3 sky130_fd_sc_hd__nor2_1
xsxc3 X3 VREF clear3 VSS nswitch
xsyc3 B3 VREF clear3 VSS nswitch
xclr4 RSTN4 WR4 VSS VSS VDD VDD clear4 sky130_fd_sc_hd__nor2_1
xsxc4 X4 VREF clear4 VSS nswitch
xsyc4 B4 VREF clear4 VSS nswitch
xsref YS VREF refon VSS nswitch
xsys YS Y yson ysoff VDD VSS tgate

* comparator: K1 auto-zeroed on C, K2 at full gain
* after the crossing K2 turns K1's nfet side off and the gate below turns K2's pfet side
* off, so both stop drawing current until COMP falls
xk1 VDD VSS Z k1out VBP VCP VDD k2out enkoff dcinv_k1
xscrst Z k1out crston VSS nswitch_lvt
xk1low k1out enkoff VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xk2 VDD VSS k1out k2out VBP VCP VCN COMP latched dcinv_k2

* end of conversion
xcrossed k2out VSS VSS VDD VDD crossed sky130_fd_sc_hd__inv_1
xeoc COMP crossed VSS VSS VDD VDD eocraw sky130_fd_sc_hd__nand2_1
xlatch eocraw VSS VSS VDD VDD latched sky130_fd_sc_hd__inv_1
xeob1 eocraw VSS VSS VDD VDD eocn sky130_fd_sc_hd__inv_1
xeob2 eocn VSS VSS VDD VDD EOC sky130_fd_sc_hd__inv_1

.ends pe_core
