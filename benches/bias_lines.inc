* bias generator on vdda, its lines loaded as across the array

xbias vdda 0 vbp vcp vcn vcp1 vcn1 vbn ibuf bias_gen
cvbp vbp 0 0.5p
cvcp vcp 0 0.5p
cvcn vcn 0 0.5p
cvcp1 vcp1 0 0.5p
cvcn1 vcn1 0 0.5p
cvbn vbn 0 0.5p
