* conv_ctrl in ngspice, on the olapex top's phase, RAMPIN and EOC nodes
* the deck defines the d_cosim model conv_logic, with delay=2n, and includes the bench
* models first

vlogic VDDD 0 {vdd}

* clock, reset and EOC in
* the bridges pass their inputs on after 1 ps and the logic answers 2 ns later, so the
* phases and ramp code still change 2.7 ns into the tick. The first step after a clock
* edge, at most a tenth of the largest step, must end before the answer, or d_cosim cuts
* that step back to before the time that Icarus has reached, which Icarus cannot undo
xclock logic_clock clock
vreset logic_reset 0 pwl(0 0 140n 0 141n {vdd})
xeoc EOC 0 0 VDDD VDDD logic_eoc sky130_fd_sc_hd__buf_2
ainputs [logic_clock logic_reset logic_eoc] [logic_clk logic_rst_n logic_eoc_d] logic_adc
.model logic_adc adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p

acontrol [logic_clk logic_rst_n logic_eoc_d]
+ [logic_rstn1 logic_rstn2 logic_rstn3 logic_rstn4 logic_sel1 logic_sel2 logic_sel3 logic_sel4
+ logic_acq logic_az logic_ref logic_wr1 logic_wr2 logic_wr3 logic_wr4
+ logic_ena logic_rd logic_crst logic_conv logic_enk logic_comp
+ logic_code7 logic_code6 logic_code5 logic_code4 logic_code3 logic_code2 logic_code1 logic_code0]
+ conv_logic

* phases out through kit buffers
* the logic sends select active high, and its bridge turns it back into SELN
aphases [logic_rstn1 logic_rstn2 logic_rstn3 logic_rstn4
+ logic_acq logic_az logic_ref logic_wr1 logic_wr2 logic_wr3 logic_wr4
+ logic_ena logic_rd logic_crst logic_conv logic_enk logic_comp]
+ [logic_a_rstn1 logic_a_rstn2 logic_a_rstn3 logic_a_rstn4
+ logic_a_acq logic_a_az logic_a_ref logic_a_wr1 logic_a_wr2 logic_a_wr3 logic_a_wr4
+ logic_a_ena logic_a_rd logic_a_crst logic_a_conv logic_a_enk logic_a_comp] logic_dac
aselect [logic_sel1 logic_sel2 logic_sel3 logic_sel4]
+ [logic_a_seln1 logic_a_seln2 logic_a_seln3 logic_a_seln4] logic_dac_inverted
.model logic_dac dac_bridge out_low=0 out_high={vdd} t_rise=1n t_fall=1n
.model logic_dac_inverted dac_bridge out_low={vdd} out_high=0 t_rise=1n t_fall=1n

xrstn1 logic_a_rstn1 0 0 VDDD VDDD RSTN1 sky130_fd_sc_hd__buf_2
xrstn2 logic_a_rstn2 0 0 VDDD VDDD RSTN2 sky130_fd_sc_hd__buf_2
xrstn3 logic_a_rstn3 0 0 VDDD VDDD RSTN3 sky130_fd_sc_hd__buf_2
xrstn4 logic_a_rstn4 0 0 VDDD VDDD RSTN4 sky130_fd_sc_hd__buf_2
xseln1 logic_a_seln1 0 0 VDDD VDDD SELN1 sky130_fd_sc_hd__buf_2
xseln2 logic_a_seln2 0 0 VDDD VDDD SELN2 sky130_fd_sc_hd__buf_2
xseln3 logic_a_seln3 0 0 VDDD VDDD SELN3 sky130_fd_sc_hd__buf_2
xseln4 logic_a_seln4 0 0 VDDD VDDD SELN4 sky130_fd_sc_hd__buf_2
xacq logic_a_acq 0 0 VDDD VDDD ACQ sky130_fd_sc_hd__buf_2
xaz logic_a_az 0 0 VDDD VDDD AZ sky130_fd_sc_hd__buf_2
xref logic_a_ref 0 0 VDDD VDDD REF sky130_fd_sc_hd__buf_2
xwr1 logic_a_wr1 0 0 VDDD VDDD WR1 sky130_fd_sc_hd__buf_2
xwr2 logic_a_wr2 0 0 VDDD VDDD WR2 sky130_fd_sc_hd__buf_2
xwr3 logic_a_wr3 0 0 VDDD VDDD WR3 sky130_fd_sc_hd__buf_2
xwr4 logic_a_wr4 0 0 VDDD VDDD WR4 sky130_fd_sc_hd__buf_2
xena logic_a_ena 0 0 VDDD VDDD ENA sky130_fd_sc_hd__buf_2
xrd logic_a_rd 0 0 VDDD VDDD RD sky130_fd_sc_hd__buf_2
xcrst logic_a_crst 0 0 VDDD VDDD CRST sky130_fd_sc_hd__buf_2
xconv logic_a_conv 0 0 VDDD VDDD CONV sky130_fd_sc_hd__buf_2
xenk logic_a_enk 0 0 VDDD VDDD ENK sky130_fd_sc_hd__buf_2
xcomp logic_a_comp 0 0 VDDD VDDD COMP sky130_fd_sc_hd__buf_2

* ramp staircase to the buffer input
xdac logic_code7 logic_code6 logic_code5 logic_code4 logic_code3 logic_code2 logic_code1 logic_code0
+ RAMPIN ramp_dac
