model cds: pixel and CDS stage from reset to read-back, one element a photocurrent

.include $ROOT/benches/pe_phases.inc
.include $ROOT/benches/models.inc

* the model bench sets level1 to level7 (nA) between the codes bench's levels; element 8
* integrates for 21 ticks where the others take 81, its reset and auto-zero ending 60
* ticks later, with the charge of element 6
.param late=60
.param level8={level6*81/(81 - late)}

vdd vdd 0 {vdd}

* ramp held at the top code, as while the logic reads back
vramp ramp 0 {ramp_zero + 255*ramp_lsb}

* late phases of the short element
xrstn1s rstn1s vdd phase_low a=0 b={10 + late}
xazs azs vdd phase_high a=0 b={12 + late}
xrefs refs vdd phase_high a=0 b={13 + late}

* an element with its photodiodes, reference, bias generator, wires and phase buffers as
* in the codes bench
* the elements share only the phase sources: on one pair of bias lines the eight elements
* read Y 1.5 mV low, and on shared buffers up to 0.3 mV high at ss_hot
.subckt cds_element PD in_rstn1 in_seln1 in_acq in_az in_ref in_wr1 in_ena in_rd in_crst in_conv
+ in_enk in_comp rstn2 rstn3 rstn4 seln2 seln3 seln4 wr2 wr3 wr4 ramp vdd iph=0
xbrstn1 in_rstn1 0 0 vdd vdd rstn1 sky130_fd_sc_hd__buf_2
xbseln1 in_seln1 0 0 vdd vdd seln1 sky130_fd_sc_hd__buf_2
xbacq in_acq 0 0 vdd vdd acq sky130_fd_sc_hd__buf_2
xbaz in_az 0 0 vdd vdd az sky130_fd_sc_hd__buf_2
xbref in_ref 0 0 vdd vdd ref sky130_fd_sc_hd__buf_2
xbwr1 in_wr1 0 0 vdd vdd wr1 sky130_fd_sc_hd__buf_2
xbena in_ena 0 0 vdd vdd ena sky130_fd_sc_hd__buf_2
xbrd in_rd 0 0 vdd vdd rd sky130_fd_sc_hd__buf_2
xbcrst in_crst 0 0 vdd vdd crst sky130_fd_sc_hd__buf_2
xbconv in_conv 0 0 vdd vdd conv sky130_fd_sc_hd__buf_2
xbenk in_enk 0 0 vdd vdd enk sky130_fd_sc_hd__buf_2
xbcomp in_comp 0 0 vdd vdd comp sky130_fd_sc_hd__buf_2
xcore vdd 0 PD pd2 pd3 pd4 rstn1 rstn2 rstn3 rstn4 seln1 seln2 seln3 seln4
+ acq az ref wr1 wr2 wr3 wr4 ena rd crst conv enk comp vref ramp vcn vbn eoc pe_core
ipd PD 0 pwl(0 0 {tk(0)} 0 {tk(0)+phase_edge} {iph*1n})
cpd1 PD 0 20f
cpd2 pd2 0 20f
cpd3 pd3 0 20f
cpd4 pd4 0 20f
xvref vref reference
cvref vref 0 0.5p
xbias vdd 0 vcn vbn ibuf bias_gen
cvcn vcn 0 0.5p
cvbn vbn 0 0.5p
xbufref ibuf ibuf vdd vdd sky130_fd_pr__pfet_01v8 W=16 L=2 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
xload eoc 0 0 vdd vdd eocload sky130_fd_sc_hd__buf_2
cweoc eoc 0 10f
cw_rstn1 rstn1 0 5f
cw_seln1 seln1 0 5f
cw_wr1 wr1 0 5f
cw_acq acq 0 5f
cw_az az 0 5f
cw_ref ref 0 5f
cw_ena ena 0 5f
cw_rd rd 0 5f
cw_crst crst 0 5f
cw_conv conv 0 5f
cw_enk enk 0 5f
cw_comp comp 0 5f
.ends cds_element

xe1 pd_1 rstn1 seln1 acq az ref wr1 ena rd crst conv enk comp
+ rstn2 rstn3 rstn4 seln2 seln3 seln4 wr2 wr3 wr4 ramp vdd cds_element iph={level1}
xe2 pd_2 rstn1 seln1 acq az ref wr1 ena rd crst conv enk comp
+ rstn2 rstn3 rstn4 seln2 seln3 seln4 wr2 wr3 wr4 ramp vdd cds_element iph={level2}
xe3 pd_3 rstn1 seln1 acq az ref wr1 ena rd crst conv enk comp
+ rstn2 rstn3 rstn4 seln2 seln3 seln4 wr2 wr3 wr4 ramp vdd cds_element iph={level3}
xe4 pd_4 rstn1 seln1 acq az ref wr1 ena rd crst conv enk comp
+ rstn2 rstn3 rstn4 seln2 seln3 seln4 wr2 wr3 wr4 ramp vdd cds_element iph={level4}
xe5 pd_5 rstn1 seln1 acq az ref wr1 ena rd crst conv enk comp
+ rstn2 rstn3 rstn4 seln2 seln3 seln4 wr2 wr3 wr4 ramp vdd cds_element iph={level5}
xe6 pd_6 rstn1 seln1 acq az ref wr1 ena rd crst conv enk comp
+ rstn2 rstn3 rstn4 seln2 seln3 seln4 wr2 wr3 wr4 ramp vdd cds_element iph={level6}
xe7 pd_7 rstn1 seln1 acq az ref wr1 ena rd crst conv enk comp
+ rstn2 rstn3 rstn4 seln2 seln3 seln4 wr2 wr3 wr4 ramp vdd cds_element iph={level7}
xe8 pd_8 rstn1s seln1 acq azs refs wr1 ena rd crst conv enk comp
+ rstn2 rstn3 rstn4 seln2 seln3 seln4 wr2 wr3 wr4 ramp vdd cds_element iph={level8}

* the codes bench's time step, because Y moves by 0.1 mV between 10 and 20 ns
.tran 10n {tk(105)}
.option klu
.save v(pd_1) v(pd_7) v(xe1.vref) v(xe1.ref) v(xe8.ref) v(xe1.wr1)
+ v(xe1.xcore.y) v(xe2.xcore.y) v(xe3.xcore.y) v(xe4.xcore.y) v(xe5.xcore.y) v(xe6.xcore.y)
+ v(xe7.xcore.y) v(xe8.xcore.y)

* edges at the elements' inputs
.meas tran ref_fall when v(xe1.ref)={vdd/2} fall=1
.meas tran late_ref_fall when v(xe8.ref)={vdd/2} fall=1
.meas tran wr_fall when v(xe1.wr1)={vdd/2} fall=1

* photocurrents (nA), and Y half a tick before CRST opens, as the codes bench reads it
.meas tran level_1 param='level1'
.meas tran level_2 param='level2'
.meas tran level_3 param='level3'
.meas tran level_4 param='level4'
.meas tran level_5 param='level5'
.meas tran level_6 param='level6'
.meas tran level_7 param='level7'
.meas tran level_8 param='level8'
.meas tran y_1 find v(xe1.xcore.y) at={tk(104.5)}
.meas tran y_2 find v(xe2.xcore.y) at={tk(104.5)}
.meas tran y_3 find v(xe3.xcore.y) at={tk(104.5)}
.meas tran y_4 find v(xe4.xcore.y) at={tk(104.5)}
.meas tran y_5 find v(xe5.xcore.y) at={tk(104.5)}
.meas tran y_6 find v(xe6.xcore.y) at={tk(104.5)}
.meas tran y_7 find v(xe7.xcore.y) at={tk(104.5)}
.meas tran y_8 find v(xe8.xcore.y) at={tk(104.5)}

* PD of the brightest element between edges, and of the dark one with its reference
.param pd_early={tk(20)} pd_late={tk(90)}
.meas tran pd_span param='pd_late - pd_early'
.meas tran pd_early_7 find v(pd_7) at=pd_early
.meas tran pd_late_7 find v(pd_7) at=pd_late
.meas tran pd_dark find v(pd_1) at={tk(50)}
.meas tran vref_level find v(xe1.vref) at={tk(50)}

.end
