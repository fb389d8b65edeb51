# MASH spectral slope and the lost-stage case

## What failed

While the fit band was being chosen, the Python reference with its third stage removed passed the slope limit. With frac 0x5555 and a band from 0.001 to 0.01 of the reference, the MASH 1-1 read 57.9 dB/decade, inside the 60 +- 8 dB/decade window. The same structure read 37 to 50 dB/decade at other fractions and bands.

## Cause

A MASH 1-1 with a fixed 16-bit input is tonal, so its low-frequency spectrum is not a smooth second-order floor and the fitted slope depends on the fraction and the band. A slope limit alone is too loose to reject it everywhere.

## Fix

The check fits from 0.002 to 0.02 of the reference (100 kHz to 1 MHz at 50 MHz) with a 4,096-point Hann window averaged over 16 segments. It also compares the level in that band with the ideal third-order shaping of a uniform one-count error, (2 sin(pi f / fs))^6 / 12, within 1.5 dB. A full MASH 1-1-1 reads 60.6 to 60.8 dB/decade and -0.3 to +0.3 dB at frac 0x3039 and 0x5555. With the third stage removed, frac 0x3039 reads 39.5 dB/decade and +28 dB, so both limits fail.
