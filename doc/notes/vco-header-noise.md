# Ring oscillator: header noise after the rework

The jitter estimate on the first reworked oscillator (filter of 60 kOhm, cascode gates straight on vcas) gave 35.2 ps at tt and 39.7 ps at ff for the oscillator through a 0.75 MHz loop, against 16 ps on the first oscillator and the 12 ps budget. The figures come from `python3 benches/noise.py` at each corner (schematic, estimate), as listed in the note on the noise estimate.

## Cause

The filter's own resistor was the largest source (24 ps at tt). Below the corner its full thermal noise reaches the header gates, and at 60 kOhm against 45 pF the corner sat near 60 kHz, where the loop suppresses little. The DAC diode's flicker (14 ps) passed below the same corner, and the cascode bias (xpcb, xncb) and the bias block through ib_vco added 7 to 11 ps each. A scratch noise run with the resistor at 600 kOhm brought the header share to 20.9 ps.

## Fix

xrflt is 1.5 MOhm, which moves the corner to about 2.4 kHz, where the loop suppresses the resistor's and the diode's noise. The cascode gates sit on vcasf, behind 1 MOhm and a 5 pF MIM to vdd, so the bias noise is filtered near 3 kHz while vcasf still follows supply steps. The disable pull-up on the header gate is gone, and the start-up bypass has its well on pfd, because 10 nA of junction leakage into the header gate at 125 C would now shift it by 6 mV. The start-up bypass already shorts the filter for the first 1.4 us after en rises.

## Result

The estimate at tt, band 6 at vtune 0.957 V (`python3 benches/noise.py --corner tt --band 6 --vtune 0.957 --kvco 264e6 --dir $PWD/build/noise`, schematic, estimate), through the 0.75 MHz loop:

| figure | xrflt 600 kOhm | xrflt 1.5 MOhm (kept) |
|---|---|---|
| free-running L(100 kHz), L(1 MHz) | -65.8, -97.4 dBc/Hz | -69.1, -97.7 dBc/Hz |
| ring share | 4.10 ps | 4.10 ps |
| header share | 11.64 ps | 8.88 ps |
| oscillator share (budget 12 ps) | 12.34 ps | 9.78 ps |
| integer mode, total | 12.69 ps | 10.22 ps |
| fractional mode, spread off, total | 14.22 ps | 12.07 ps |

At ss, band 3 at vtune 0.713 V (`--corner ss --band 3 --vtune 0.713 --kvco 248e6`, xrflt 1.5 MOhm), the free-running oscillator reads -68.9 and -96.6 dBc/Hz at 100 kHz and 1 MHz, the ring 4.82 ps, the header 9.37 ps and the oscillator 10.54 ps, with 11.05 ps for the whole loop in integer mode and 12.78 ps in fractional mode. The run at ff (band 9 at 0.879 V) did not finish: after the oscillator's part it stayed in the divider's edge deck for over ten minutes and was stopped, so no ff figure is given here.

Both tt runs have the cascode filter and no pull-up on the header gate. Note that --dir must be an absolute path, because the decks include their header by the path given.
