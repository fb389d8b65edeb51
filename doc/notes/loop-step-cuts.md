# Loop bench: coarser steps move the settling run's stop

## What failed

Two cuts of the loop bench's processor time were measured at tt and not adopted, because each moved the judged figures far beyond their printed resolution. The tuning readings at a 25 ps largest step (10 ps before, with a finer step where 25 ps would give fewer than 50 steps a cycle) and the settling run at a 100 ps largest step (50 ps before) both ended the settling run at 5 us instead of 7 us.

| figure | 10 ps readings, 50 ps settling | 25 ps readings, 100 ps settling | 10 ps readings, 100 ps settling (settling run only) |
|---|---|---|---|
| settling_stop_us | 7 | 5 | 5 |
| drift_ps | -0.0790651 | -9.96178 | -9.79119 |
| spe_ps | 43.6956 | 2.74678 | 2.96251 |
| model_error_settling_pct | 6.10214 | 6.67231 | 6.71031 |
| vtune_v | 0.98343 | 0.98535 | |
| offset_before_step_ps | 26.1384 | -1.34333 | |
| correction_ratio | 0.903742 | 1.04395 | |
| power_mw | 4.48366 | 4.48544 | |
| model_error_pct | 10.1781 | 6.67231 | |

The first two columns are `signoff sim signoff/cuylo.toml loop --corner tt` (schematic blocks, extracted oscillator, 24 December 2026). The last column reruns the first run's own settling deck, with its fitted oscillator, at the 100 ps step alone.

## Cause

The settling run stops at the first chunk end where the offset moved less than 10 ps over the last microsecond. At tt the first run read -11.42 ps at 5 us, -22.40 ps at 6 us and -0.08 ps at 7 us, so the 5 us check sits just outside the bound while the loop still has about 22 ps to go. A 0.08 % lower tuning reading (799.31 against 799.95 MHz in band 4 at 0.983 V) or the coarser settling step each moved the 5 us drift inside the bound, and spe_ps was then read before the loop had settled. Note that the settling step alone moved the fb edges of the last microsecond by 11 to 17 ps, so spe_ps would not stay within its resolution at 100 ps even with the same stop.

The tuning readings also set vtune, and the restarted fb edge moves with it by about 20 ps per mV. A 1.9 mV higher vtune moved the restarted edge from 25.3 to -19.9 ps after the reference grid, and offset_before_step_ps from 26.1 to -1.3 ps.

## Fix

Both steps stay as they were. The drift check can pass on the way to the settled offset, as it did in these runs, so you should read settling_stop_us and drift_ps beside spe_ps, and distrust a run that stops at 5 us with a drift near 10 ps. The settling run now writes its processor time to times.tsv like the other decks (627.6 s at tt in a later run with the same figures).

| run | tuning readings | settling run | restart | transistor run |
|---|---|---|---|---|
| 10 ps readings, 50 ps settling to 7 us | 132 s | about 730 s | 126 s | 398 s |
| 25 ps readings, 100 ps settling to 5 us | 67 s | 271 s | 119 s | 308 s |

The machine was loaded differently in the two runs, so compare the decks side by side instead: one tuning deck read in 17.6 s at 10 ps and 7.5 s at 25 ps, and the settling run takes about 20,700 time points a microsecond at 50 ps and 11,100 at 100 ps, close to one a largest step.
