# Oscillator jitter over its share, from the header path

## What failed

On the first oscillator the estimate gives the oscillator's own jitter through a 0.75 MHz loop, the lowest legal bandwidth, as 16.6 ps rms at tt, 17.4 ps at ss and 15.1 ps at ff from 10 kHz to 25 MHz, against the 12 ps that the jitter budget gives it. The free-running phase noise is -91.3 dBc/Hz at 1 MHz from 800 MHz at tt, where about -100 dBc/Hz is needed. The whole loop then reads 16.9 ps at tt, 17.7 ps at ss and 15.3 ps at ff, at the edge of the specification's 18 ps. These figures come from `python3 benches/noise.py` at each corner (schematic, estimate), as listed in the note on the estimate.

## Cause

The ring itself reads -103 to -105 dBc/Hz at 1 MHz and 4.1 to 4.8 ps through the loop. The rest is the header path: the noise current into vring from the header mirror, its diode (copied 14 times) and the converter with its unfiltered fixed-share divider (xrd1, xrd2), which moves the ring frequency by 0.40 to 0.52 MHz/uA over the corners. Its flicker part sets the 1/f^3 region, which reaches past 1 MHz. This matches the design review's R23.

## Fix

The fix lies in the oscillator. The architecture asks for the reference of the ring current and the header mirror's gate to be filtered well below the loop bandwidth. Rerun the estimate on the reworked oscillator at each corner with the command in the note on the estimate, and compare the header share with the ring share.

## Reworked oscillator

The reworked oscillator (fine DAC, cascoded headers, the fixed share's mirror gate behind a 60 kOhm and 45 pF filter) was estimated at tt with `python3 benches/noise.py --corner tt`, which found band 5 at 0.789 V for 800 MHz. Its header path now gives -56.4 dBc/Hz at 100 kHz and -91.2 dBc/Hz at 1 MHz, against -67.9 and -91.6 dBc/Hz on the first oscillator, and 35.2 ps through the 0.75 MHz loop. The ring is unchanged at 4.3 ps, and the whole loop reads 35.6 ps at tt, 32.4 ps at ss and 40.0 ps at ff, about twice the specification's 18 ps (schematic, estimate, runs listed in the note on the estimate).

Each device's share of the header's jitter through the same loop is listed below (the devices are uncorrelated, so the shares add in power). It comes from the same runs, with the header noise of each device kept apart.

| device | tt | ff |
|---|---|---|
| xrflt, filter resistor (thermal) | 24.2 ps | 25.9 ps |
| xnd, DAC reference diode (mostly flicker) | 13.9 ps | 15.7 ps |
| xbias.xm1, beta-multiplier diode, through ib_vco | 8.8 ps | 10.7 ps |
| xncb, cascode bias from ib_vco | 7.9 ps | 11.4 ps |
| xmb, ib_vco diode | 7.1 ps | 9.5 ps |
| xbias.xm4, beta-multiplier mirror | 6.9 ps | 7.9 ps |
| xdac_base | 5.7 ps | 6.5 ps |
| header path in all | 35.2 ps | 39.7 ps |

To meet the specification's 18 ps at ff with the ring, pump and filter as they are, the header share must fall to about 17 ps, and to fit the oscillator's 12 ps budget to about 11 ps, which is 11 dB less noise power than now.

Note that an RC filter does not filter the noise of its own resistor. Below the corner the resistor's full 4kTR reaches the header gates, and above it the noise falls as 4kT / (R (2 pi f C)^2). With the same capacitor, a larger resistor lowers this noise above the corner, and the loop suppresses what lies well below the bandwidth. The DAC diode's flicker reaches the ring through the mirror ratios (400 DAC units over 80, then 9 to 1 in the fixed header) wherever it lies below the filter corner. In a scratch design run at tt with xrflt lengthened to 600 kOhm (same capacitor, noise at the same frozen points, the ring's current sensitivity unchanged), the header share fell from 35.2 to 20.9 ps: xrflt gave 10.8 ps, xnd dropped below 4 ps, and the cascode bias and the bias block through ib_vco led what remained. That run only changed the noise analysis, so the start-up bypass and the tuning were not checked with it.
