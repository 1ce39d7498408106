# Delay cell without a model at ss

sky130_fd_sc_hd__dlygate4sd3_1 stopped ngspice at the ss corner with "Pclm is not
positive" in its pfet_01v8_hvt of W = 0.42 um and L = 0.5 um, so it can't stand in the
element's non-overlap lags. Each lag is two sky130_fd_sc_hd__clkdlybuf4s50_1 cells
(0.33 to 0.40 ns each at tt, 0.45 to 0.57 ns at ss_cold, 0.28 to 0.32 ns at ff_hot on
the kit's netlists, scratch run), which keeps the X-side switch of C_S and the VREF side
of REF off well before the other side opens.
