# Oscillator jitter over its share, from the header path

## What failed

On the first oscillator the estimate gives the oscillator's own jitter through a 0.75 MHz loop, the lowest legal bandwidth, as 16.6 ps rms at tt, 17.4 ps at ss and 15.1 ps at ff from 10 kHz to 25 MHz, against the 12 ps that the jitter budget gives it. The free-running phase noise is -91.3 dBc/Hz at 1 MHz from 800 MHz at tt, where about -100 dBc/Hz is needed. The whole loop then reads 16.9 ps at tt, 17.7 ps at ss and 15.3 ps at ff, at the edge of the specification's 18 ps. These figures come from `python3 benches/noise.py` at each corner (schematic, estimate), as listed in the note on the estimate.

## Cause

The ring itself reads -103 to -105 dBc/Hz at 1 MHz and 4.1 to 4.8 ps through the loop. The rest is the header path: the noise current into vring from the header mirror, its diode (copied 14 times) and the converter with its unfiltered fixed-share divider (xrd1, xrd2), which moves the ring frequency by 0.40 to 0.52 MHz/uA over the corners. Its flicker part sets the 1/f^3 region, which reaches past 1 MHz. This matches the design review's R23.

## Fix

The fix lies in the oscillator. The architecture asks for the reference of the ring current and the header mirror's gate to be filtered well below the loop bandwidth. Rerun the estimate on the reworked oscillator at each corner with the command in the note on the estimate, and compare the header share with the ring share.

## Reworked oscillator

The reworked oscillator (fine DAC, cascoded headers, the fixed share's mirror gate behind a 60 kOhm and 45 pF filter) was estimated at tt with `python3 benches/noise.py --corner tt`, which found band 5 at 0.789 V for 800 MHz. Its header path now gives -56.4 dBc/Hz at 100 kHz and -91.2 dBc/Hz at 1 MHz, against -67.9 and -91.6 dBc/Hz on the first oscillator, and 35.2 ps through the 0.75 MHz loop. The ring is unchanged at 4.3 ps, and the whole loop reads 35.6 ps at tt, 32.4 ps at ss and 40.0 ps at ff, about twice the specification's 18 ps (schematic, estimate, runs listed in the note on the estimate).

The header noise current splits as follows at tt (share of its power, from the .noise at the frozen points):

| device | 10 kHz | 100 kHz | 1 MHz |
|---|---|---|---|
| xrflt, filter resistor (thermal) | 24 % | 52 % | 34 % |
| xnd, DAC reference diode (mostly flicker) | 43 % | 21 % | 7 % |
| xdac_base | 7 % | 4 % | 1 % |
| every other device | 26 % | 23 % | 58 % |

Note that an RC filter does not filter the noise of its own resistor. Below the corner the resistor's full 4kTR reaches the header gates, and above it the noise falls as 4kT / (R (2 pi f C)^2). With the same capacitor, a larger resistor lowers this noise above the corner, and the loop suppresses what lies well below the bandwidth. The DAC diode's flicker reaches the ring through the mirror ratios (400 DAC units over 80, then 9 to 1 in the fixed header) wherever it lies below the filter corner.
