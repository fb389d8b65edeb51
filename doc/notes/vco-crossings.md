# Ring oscillator: corner crossings

The oscillator bench was run once outside CI at the two crossings that the specification's ranges allow, on the schematic: process ff at 125 C and 1.71 V, and process ss at -40 C and 1.89 V. Both runs used `signoff sim ... vco --corner ff --at temp=125 --at vdd=1.71` and `--corner ss --at temp=-40 --at vdd=1.89`.

| figure | ff, 125 C, 1.71 V | ss, -40 C, 1.89 V | limit |
|---|---|---|---|
| fmin_mhz | 515 | 294 | 600 at most |
| fmax_mhz | 1617 | 1290 | 900 at least |
| overlap_min_pct | 9.1 | 10.7 | 5 at least |
| span_min_pct | 15.1 | 21.2 | 16 at least |
| kvco_lin_pct | 4.1 | 6.4 | 6 at most |
| kvco_800_mhz_per_v | 202 | 272 | about 130 to 250 for the loop |

Two rows miss at the crossings, and both are open.

## Narrow band when fast and hot

Band 0 spans 15.1 % at ff, 125 C, 1.71 V. The tuning slope falls to 0.86 of the tap slope between 1.06 V and 1.20 V, and the fixed branch carries a larger share of the current because both lvt converters lose about 0.25 V of gate-source voltage between -40 C and 125 C. A larger header (40 um units instead of 30) and 6 % more tuning current raised it only to 15.7 % in a scratch sweep of bands 0 and 5.

## Soft bottom when slow and cold

At ss, -40 C the converter device is in weak inversion below about 0.65 V, as it was at the fast corner before it was widened (see the note on converter linearity). Doubling xnt to 32 um brought the linearity to 4.2 % at ss, -40 C and kept it at 5.4 % at ff, 125 C in the same scratch sweep, but it would roughly double the input capacitance at vtune (31 fF measured at 16 um), so it has not been adopted yet.

A fixed branch whose current does not follow the lvt threshold with temperature would address both, for example one taken from the constant-gm ib_vco once the bias block runs in the oscillator bench.
