# Model stop on a very long pfet

ngspice stopped at the ss corner with "Pclm not positive" for a pfet_01v8 of W = 0.42 um
and L = 20 um in the start-up pull-up. The model is not valid that long. The pull-up is
now two L = 8 um devices in series.
