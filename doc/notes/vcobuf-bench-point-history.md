# Buffer bench: each point depends on the transient before it

The buffer bench reads the duty cycle and the buffer power of each band at vtune 0.50, 0.85 and 1.20 V, one transient a point, from band 0 (fastest) down. Its rows judge only the points between 600 and 1000 MHz and the power at 800 MHz. The sweep now ends after the first band whose 1.20 V point reads below 600 MHz, because every later band is slower. Every point before that is still read, including those above 1000 MHz.

## What failed

A first version of the cut also skipped a band's higher vtune points once a lower one read above 1000 MHz, while still reading the 0.50 V point that sets the next band's stop time and largest step. It was expected to leave every point it kept exactly as before, but the points after each skip moved. At tt, band 1 at 0.50 V read 924.023 MHz and 49.6982 % duty against 923.679 MHz and 49.6873 %, with the same stop time and step bound in both runs. The change carried on through the following bands by their time bounds. The runs were `signoff sim signoff/cuylo.toml vcobuf --corner X` on 24 December 2026, with the extracted oscillator and the schematic buffer and bias.

| corner | figure | full sweep | with skips above 1000 MHz |
|---|---|---|---|
| tt | duty_min_pct | 49.6873 | 49.6982 |
| ss | duty_min_pct | 49.9341 | 49.9491 |
| ff | duty_min_pct | 49.2044 | 49.1508 |
| ff | duty_max_pct | 50.0593 | 50.0252 |

At ff the highest duty cycle would have read 50.0 % instead of 50.1 % in the datasheet.

## Cause

The only difference between the two runs at the first changed point is the transient that ran before it. The likely path is the operating point, which ngspice solves from the state that the last analysis left, so its filtered nodes start with slightly different charge, and the ring's first cycles carry that difference into the reading. The effect is up to about 0.05 % of frequency and 0.05 points of duty.

## Fix

The sweep skips nothing above the judged range and only ends early below it, so every point it reads follows the same transient as before and reads the same to the last printed digit. It reads 33, 24 and 45 of the 48 points at tt, ss and ff, and the bench's processor time fell from 237 to 157 s at tt, from 186 to 110 s at ss and from 245 to 238 s at ff, with every printed point and figure unchanged. You should compare any change to the order or the set of points in a deck that runs one transient after another at full precision, because such a change can move the later readings at the fourth digit.
