# Oscillator jitter over its share, from the header path

## What failed

On the first oscillator the estimate gave the oscillator's own jitter through a 0.75 MHz loop, the lowest legal bandwidth, as 16.6 ps rms at tt, 17.4 ps at ss and 15.1 ps at ff from 10 kHz to 25 MHz, against the 12 ps that the jitter budget gives it. The free-running phase noise was -91.3 dBc/Hz at 1 MHz from 800 MHz at tt, where about -100 dBc/Hz is needed. These figures came from the design-run form of `python3 benches/noise.py` at each corner (schematic, estimate), which no longer exists. The first rework, with the fixed share's mirror gate behind a 60 kOhm filter, made it worse (35.6 ps for the whole loop at tt).

## Cause

The ring itself read -103 to -105 dBc/Hz at 1 MHz and 4.1 to 4.8 ps through the loop. The rest was the header path: the noise current into vring from the header mirror, its diode (copied 14 times) and the converter with its unfiltered fixed-share divider, which moved the ring frequency by 0.40 to 0.52 MHz/uA over the corners. Its flicker part set the 1/f^3 region, which reached past 1 MHz. This matches R23 of the design review (second review, after the first loop). In the first rework the 60 kOhm filter resistor's own thermal noise passed below its 60 kHz corner, where the loop suppresses little, and the DAC diode's flicker passed below the same corner.

## Fix

The header gate (pfg) now sits behind 1.5 MOhm (xrflt) and about 45 pF, a corner near 2.4 kHz, and the cascode gate (vcasf) behind 1 MOhm and 5 pF (xrcas, xccas), a corner near 3 kHz. The loop suppresses what lies below these corners. Both filters are bypassed while en has been high for less than the bypass time and while settle is high, and neither bypass is on during operation. The note on the header noise after the rework gives the runs that chose the 1.5 MOhm filter.

## Present oscillator

The present oscillator has both filters, the fine-tune DAC and the widened reference device (xm1 8/1, xrt 19 um). The noise bench estimated it on the schematic on 23 December 2026, at the target where the trimmed loop is narrowest (600 MHz at both corners), with `signoff sim signoff/cuylo.toml noise --corner tt --schematic` and the same at ss, as the note on the random jitter estimate describes.

| figure | tt | ss |
|---|---|---|
| trimmed loop bandwidth | 0.865 MHz | 1.033 MHz |
| free-running L(100 kHz), L(1 MHz) | -71.2, -100.4 dBc/Hz | -71.6, -98.9 dBc/Hz |
| header path alone, L(100 kHz), L(1 MHz) | -71.4, -100.8 dBc/Hz | -71.9, -99.4 dBc/Hz |
| ring share | 2.42 ps | 3.01 ps |
| header share | 9.34 ps | 9.75 ps |
| oscillator share (budget 12 ps) | 9.65 ps | 10.20 ps |
| whole loop, integer mode | 10.27 ps | 11.04 ps |
| whole loop, fractional mode | 12.27 ps | 12.57 ps |

The header path still carries most of the oscillator's noise, but the oscillator now fits its 12 ps budget and the whole loop meets the specification's 18 ps at tt and ss. The ff corner has not been estimated on the present oscillator.
