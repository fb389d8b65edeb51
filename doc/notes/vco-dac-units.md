# Ring oscillator: fine DAC step at the top bit

The first fine DAC used binary-weighted nfets of one length and widths from 0.5 to 32 um. The oscillator bench at tt read 0.12 % for the step from code 64 to 65 and 0.58 % for the step from 63 to 64.

## Cause

Narrow devices carry less current a micrometre than wide ones, so the six lower bits together gave about one unit less than the top bit alone, and the top bit's step came out near five units.

## Fix

Every DAC device, the DAC diode and the fixed base are built from 1 um fingers (nf equal to the number of units), so each unit sees the same width effects.
