# Bias: mismatch of the pump reference

## What failed
The first sizing (PMOS mirrors W=8 L=1, OTA input pair lvt W=1 L=4, half-supply divider of two w=0.35 l=200 resistors) gave icp_ref a standard deviation of 2.9 % over 20 fixed-seed mismatch samples at tt. The difference vx - vhalf, which holds the OTA offset and the divider mismatch, had a sigma of 8.4 mV. The loop-gain budget leaves about 2 % for the resistor ratio and the OTA offset together, so this was far too much.

## Cause
The V/R mirror ran at about 0.2 V overdrive with only 8 um2 of gate, and the input pair and the divider were small.

## Fix
The changes were made in three steps, each checked over the same 20 samples:

| step | icp_ref sigma | vx - vhalf sigma |
|---|---|---|
| first sizing | 2.9 % | 8.4 mV |
| mirrors W=16 L=2, pair lvt W=4 L=4, divider of ten 9 kOhm units a side | 1.2 % | 2.1 mV |
| V/R mirror devices (xmr, xoicp, xoiwd) W=32 L=4 | 0.70 % | 2.1 mV |
| pair lvt W=2 L=8 for phase margin and slew (see the settling note) | 0.77 % | 3.9 mV |

The constant-gm core nfets went to W=4 L=4 in the second step, which brought the sigma of ib_vco from 9.4 % to 4.6 %. You should expect that spread on every constant-gm output.

The samples come from a scratch loop that reruns an operating-point deck with a new `.option seed` each time, at tt only. They are not in a signoff row.
