* olapex element with its ramp buffer and bias generator

.subckt olapex VDD VDDA VSS PD1 PD2 PD3 PD4 RSTN1 RSTN2 RSTN3 RSTN4 SELN1 SELN2 SELN3 SELN4
+ ACQ AZ REF WR1 WR2 WR3 WR4 ENA RD CRST CONV ENK COMP VREF RAMPIN RAMP EOC

xbias VDDA VSS VCN VBN IBUF bias_gen
xbuffer VDDA VSS RAMPIN RAMPOUT IBUF ramp_buffer

* ramp line across the array
rramp RAMPOUT RAMP 200
cramp RAMP VSS 4p

* bias lines across the array
cvcn VCN VSS 0.5p
cvbn VBN VSS 0.5p
cvref VREF VSS 0.5p

xcore VDD VSS PD1 PD2 PD3 PD4 RSTN1 RSTN2 RSTN3 RSTN4 SELN1 SELN2 SELN3 SELN4
+ ACQ AZ REF WR1 WR2 WR3 WR4 ENA RD CRST CONV ENK COMP VREF RAMP VCN VBN EOC
+ pe_core

.ends olapex
