# K1's auto-zero switch leaked with the signal

The lvt auto-zero switch of W = 0.84 um and L = 0.15 um leaked 16, 27 and 43 pA from Z at
ff_hot with 0.45, 0.85 and 1.25 V across it and its gate 50 mV below its source (scratch
operating points), where the minimum standard device leaks 0.8 to 2.0 pA. Z holds the
stored level for up to 13 us of a conversion, so the droop grew with the level and the
conversion length and bent the transfer at ff_hot. At L = 0.3 um the same lvt device leaks
5.0 to 6.5 pA with little change across that range, and at W = 1.26 um it keeps K1's
auto-zero loop at 78 deg at ss_cold (stability bench on a copy of the run). CRST is now the
lvt device of W = 1.26 um and L = 0.3 um.
