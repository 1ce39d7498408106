* olapex top on its supplies, with reference and photodiodes, for the decks that run the logic

vdd VDD 0 {vdd}
vdda VDDA 0 {vdd}
xvref VREF reference

xtop VDD VDDA 0 PD1 PD2 PD3 PD4 RSTN1 RSTN2 RSTN3 RSTN4 SELN1 SELN2 SELN3 SELN4
+ ACQ AZ REF WR1 WR2 WR3 WR4 ENA RD CRST CONV ENK COMP VREF RAMPIN RAMP EOC olapex

* photocurrents in nA, one volt a nanoampere on light1..4
xpd1 PD1 0 light1 photodiode
xpd2 PD2 0 light2 photodiode
xpd3 PD3 0 light3 photodiode
xpd4 PD4 0 light4 photodiode

* phase and output wires across the element
cw_rstn1 RSTN1 0 5f
cw_rstn2 RSTN2 0 5f
cw_rstn3 RSTN3 0 5f
cw_rstn4 RSTN4 0 5f
cw_seln1 SELN1 0 5f
cw_seln2 SELN2 0 5f
cw_seln3 SELN3 0 5f
cw_seln4 SELN4 0 5f
cw_wr1 WR1 0 5f
cw_wr2 WR2 0 5f
cw_wr3 WR3 0 5f
cw_wr4 WR4 0 5f
cw_acq ACQ 0 5f
cw_az AZ 0 5f
cw_ref REF 0 5f
cw_ena ENA 0 5f
cw_rd RD 0 5f
cw_crst CRST 0 5f
cw_conv CONV 0 5f
cw_enk ENK 0 5f
cw_comp COMP 0 5f
cw_eoc EOC 0 10f
