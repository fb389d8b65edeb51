# Ring oscillator: header ratio drifting with temperature

With the header running at about 0.2 V of drain-source voltage under the cascode, the fixed header carried 6.5 times its diode's current at -40 C and 8.9 times at 125 C instead of 9, so the fixed share rose 36 % over temperature while the DAC current held within 1.5 %. The tuning mirror did the same (9.1 to 12.5 against 14), and the oscillator drifted 21 % at tt, band 5, vtune 0.85 V. These figures come from scratch transients with current meters in the header branches.

## Cause

The diodes ran at their own source-gate voltage (0.3 V at 125 C, 0.6 V at -40 C) while the headers ran at 0.2 V. At L = 0.5 um the drain voltage moves the current by tens of percent, and the difference between the two drain voltages follows the threshold with temperature.

## Fix

Each diode now has a cascode on vcas in series (xpfc, xpdtc, xprc and xprmc), with the gate taken below the cascode, so the diode's drain sits where the header's drain sits. The fixed header is 1 um long and wide enough to saturate near 0.15 V. The drift at the same point fell to 3 % over temperature and supply.
