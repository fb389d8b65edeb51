# Ring oscillator: corner crossings

The crossings that the specification's ranges allow are process ff at 125 C and 1.71 V, and process ss at -40 C and 1.89 V. Each has a row of its own in signoff/parts/vco.toml at that temperature and supply, on the process that the crossing names. The span row reads the band ends deck (bench vco_ends) and the linearity row the slope deck (bench vco_slope), which read only the points that their figures need (doc/notes/vco-bench-points.md).

## First oscillator

The oscillator bench was run once at each crossing on the schematic with `signoff sim ... vco --corner ff --at temp=125 --at vdd=1.71` and `--corner ss --at temp=-40 --at vdd=1.89`.

| figure | ff, 125 C, 1.71 V | ss, -40 C, 1.89 V | limit |
|---|---|---|---|
| fmin_mhz | 515 | 294 | 600 at most |
| fmax_mhz | 1617 | 1290 | 900 at least |
| overlap_min_pct | 9.1 | 10.7 | 5 at least |
| span_min_pct | 15.1 | 21.2 | 16 at least |
| kvco_lin_pct | 4.1 | 6.4 | 6 at most |

## Reworked oscillator

The whole bench was not run at the crossings on the reworked oscillator. Scratch sweeps of one band each, on the same schematic, give the figures below, and both rows are expected to miss.

| figure | ff, 125 C, 1.71 V, band 0 | ss, -40 C, 1.89 V, band 3 | limit |
|---|---|---|---|
| span | 16.7 % (converter at 128 um) | 23.5 % | 16 % at least |
| linearity | 8.7 % (converter at 128 um) | 9.2 % | 6 % at most |

At ss, -40 C the lvt converter is near its threshold at the bottom of the window, so the tuning curve's slope rises by a third from 0.5 to 0.75 V. The header used to compress the top of the curve and hid part of this, but it no longer does. At ff, 125 C and 1.71 V band 0 runs near 1.7 GHz, where the cascode and the header run out of drain-source voltage at the top of the window and the slope falls by a quarter. The attempts on the converter are listed in the note on its linearity. A level shift of vtune, or a converter whose threshold lies between that of the lvt and the native device, would address the cold end, and a lower ring current for band 0 the hot end.

## Reworked oscillator in the sign-off run

The sign-off run of the continuous integration on 22 December ran the whole oscillator bench at both crossings on the reworked oscillator (schematic; 256 um converter). The scratch span of 16.7 % above came from the 128 um converter and did not hold.

| figure | ff, 125 C, 1.71 V | ss, -40 C, 1.89 V | limit |
|---|---|---|---|
| span_min_pct | 13.4 (band 0) | not judged there | 16 at least |
| kvco_lin_pct | not judged there | 9.93 | 6 at most |
| overlap_min_pct | 9.0 (printed, not a row) | | 5 at least |

What failed: vco_span_min_hot_low reads 13.4 %. Cause: at 125 C and 1.71 V the fast bands flatten towards both ends of the control window. Band 0 (1475 to 1687 MHz) moves by 17 MHz over the first step and by 13 MHz over the last, against 35 MHz in the middle. Bands 0 to 3, all above 1.1 GHz, span 13.4 to 15.7 %. Bands 6 to 15, which reach into 600 to 900 MHz, span 16.6 to 17.4 %. Fix: two attempts are recorded in the note on the narrowest band at the fast, hot, low-supply crossing. On the extracted oscillator the row reads 12.95 %; the second attempt meets it in design runs and waits for the loop, model and drift benches before it goes into the circuit.
