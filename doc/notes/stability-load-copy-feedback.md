# Loop phase that led instead of lagging

After the bias lines were moved into the element, the CDS and auto-zero loops of A still
read their phase climbing from 0 to about +300 deg at the crossover, which the earlier
bench had wrapped into margins of 110 to 125 deg. The opened amplifier alone, with the
same bias, lagged normally (180 to 90 deg across its dominant pole, scratch run at tt).
The copy of A's gate that loads the open end of each loop is a whole stage on the same
bias lines as the stage under test. It amplified the fed-back signal by another 60 dB,
and its output reached the measured stage through the cascode gate capacitance on VCP,
which turned the loop's dominant pole into one with a leading phase. Each copy's output
is now held at AC ground by 10 nF. The margins then read 109 deg (CDS) and 131 deg
(auto-zero) at tt with no peaking, unwrapped from 1 kHz (stability bench, tt).
