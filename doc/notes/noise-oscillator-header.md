# Oscillator jitter over its share, from the header path

## What failed

On the first oscillator the estimate gives the oscillator's own jitter through a 0.75 MHz loop, the lowest legal bandwidth, as 17.0 ps rms at tt, 17.7 ps at ss and 15.4 ps at ff from 10 kHz to 25 MHz, against the 12 ps that the jitter budget gives it. The free-running phase noise is -91.3 dBc/Hz at 1 MHz from 800 MHz at tt, where about -100 dBc/Hz is needed. The whole loop then reads 17.2 ps at tt, 18.0 ps at ss and 15.6 ps at ff, at the edge of the specification's 18 ps. These figures come from `python3 benches/noise.py` at each corner (schematic, estimate), as listed in the note on the estimate.

## Cause

The ring itself reads -103 to -105 dBc/Hz at 1 MHz and 4.1 to 4.8 ps through the loop. The rest is the header path: the noise current into vring from the header mirror, its diode (copied 14 times) and the converter with its unfiltered fixed-share divider (xrd1, xrd2), which moves the ring frequency by 0.40 to 0.52 MHz/uA over the corners. Its flicker part sets the 1/f^3 region, which reaches past 1 MHz. This matches the design review's R23.

## Fix

The fix lies in the oscillator. The architecture asks for the reference of the ring current and the header mirror's gate to be filtered well below the loop bandwidth. Rerun the estimate on the reworked oscillator at each corner with the command in the note on the estimate, and compare the header share with the ring share.
