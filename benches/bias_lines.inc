* bias generator on vdda, its lines loaded as across the array

xbias vdda 0 vcn vbn ibuf bias_gen
cvcn vcn 0 0.5p
cvbn vbn 0 0.5p
