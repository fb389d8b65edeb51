# Linearity at ss, -40 C, 1.89 V: third attempt, a wider lvt converter

## Change

The lvt tuning converter was widened from 32 um to 128 um and then to 256 um at L = 1 um, so that it runs nearer strong inversion at the bottom of the control window. The 256 um device is the one in circuits/vco.spice.

## Runs

Scratch transient sweeps of one band of the schematic oscillator, read with the oscillator bench's linearity rule and recorded in the note on the converter's linearity (committed on 22 December 2026), and then the sign-off runs of the oscillator bench on the extracted oscillator at the crossing (`signoff run signoff/cuylo.toml` in the continuous integration, row vco_kvco_linearity_cold_high).

## Figure

| converter | run | point | linearity |
|---|---|---|---|
| 128 um | scratch sweep, schematic, band 5 | tt | 4.9 % |
| 128 um | scratch sweep, schematic, band 3 | ss, -40 C, 1.89 V | 9.8 % |
| 128 um | scratch sweep, schematic, band 0 | ff, 125 C, 1.71 V | 8.7 %, span 16.7 % |
| 256 um | scratch sweep, schematic, band 3 | ss, -40 C, 1.89 V | 9.2 % |
| 256 um | sign-off run, extracted oscillator, worst band | ss, -40 C, 1.89 V | 8.32 % (continuous integration on clean clones of 13a711a and 286a831, 23 December 2026) |

8.32 % is the best figure at the crossing, against 6 % at most. At -40 C the lvt device is still near its threshold at the bottom of the window, so the slope rises by about a third from 0.5 to 0.75 V. A level shift of vtune, or a converter device whose threshold lies between the lvt and the native one, would address it. Neither has been tried.
