* olapex element with its ramp buffer and bias generator

.subckt olapex VDD VDDA VSS PD1 PD2 PD3 PD4 RSTN1 RSTN2 RSTN3 RSTN4 SELN1 SELN2 SELN3 SELN4
+ ACQ AZ REF WR1 WR2 WR3 WR4 ENA RD CRST CONV ENK COMP VREF RAMPIN RAMP EOC

xbias VDDA VSS VBP VCP VCN VCP1 VCN1 VBN IBUF bias_gen
xbuffer VDDA VSS RAMPIN RAMPOUT IBUF ramp_buffer

* ramp line across the array
rramp RAMPOUT RAMP 200
cramp RAMP VSS 4p

* bias lines across the array
cvbp VBP VSS 0.5p
cvcp VCP VSS 0.5p
cvcn VCN VSS 0.5p
cvcp1 VCP1 VSS 0.5p
cvcn1 VCN1 VSS 0.5p
cvbn VBN VSS 0.5p
cvref VREF VSS 0.5p

xcore VDD VSS PD1 PD2 PD3 PD4 RSTN1 RSTN2 RSTN3 RSTN4 SELN1 SELN2 SELN3 SELN4
+ ACQ AZ REF WR1 WR2 WR3 WR4 ENA RD CRST CONV ENK COMP VREF RAMP VBP VCP VCN VCP1 VCN1 VBN EOC
+ pe_core

.ends olapex
