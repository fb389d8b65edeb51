# Ring oscillator: header noise after the rework

The jitter estimate on the first reworked oscillator (filter of 60 kOhm, cascode gates straight on vcas) gave 35.2 ps at tt and 39.7 ps at ff for the oscillator through a 0.75 MHz loop, against 16 ps on the first oscillator and the 12 ps budget. The figures come from `python3 benches/noise.py` at each corner (schematic, estimate), as listed in the note on the noise estimate.

## Cause

The filter's own resistor was the largest source (24 ps at tt). Below the corner its full thermal noise reaches the header gates, and at 60 kOhm against 45 pF the corner sat near 60 kHz, where the loop suppresses little. The DAC diode's flicker (14 ps) passed below the same corner, and the cascode bias (xpcb, xncb) and the bias block through ib_vco added 7 to 11 ps each. A scratch noise run with the resistor at 600 kOhm brought the header share to 20.9 ps.

## Fix

xrflt is 600 kOhm, which moves the corner to about 6 kHz, where the loop suppresses the resistor's and the diode's noise. The cascode gates sit on vcasf, behind 1 MOhm and a 5 pF MIM to vdd, so the bias noise is filtered near 3 kHz while vcasf still follows supply steps. The disable pull-up on the header gate is gone, and the start-up bypass has its well on pfd, because 10 nA of junction leakage into the header gate at 125 C would now shift it by 6 mV. The start-up bypass already shorts the filter for the first 1.4 us after en rises.
