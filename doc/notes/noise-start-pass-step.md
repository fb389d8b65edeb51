# Noise bench: time step of the short runs

The noise bench runs seven or fewer short transients of 60 ns at its corner. The start passes find the ring's period and set the starting levels of the filtered nodes (pfg and vcasf), the two probe runs give the frequency per millivolt behind settle_error_ppm, and the supply run gives the ring's sensitivity to current into vring (supply_mhz_per_ua), which carries the header's share of the jitter. The first start pass, from the operating point, is the baseline frequency of the probe and supply runs. These runs used a fixed 4 ps step, about 310 steps a cycle at 800 MHz, and took about a third of the bench's processor time.

Their step now follows the loop's target frequency: 200 steps a cycle with 5 % to spare (5.95 ps at 800 MHz). A short run whose ring runs faster than that fails, so no reading is taken at fewer than 200 steps a cycle.

## What failed

The start passes after the first read only the mean levels of the filtered nodes, so 50 steps a cycle looked enough for them. With those passes at 50 steps a cycle and the rest at 200, settle_error_ppm at tt moved from 105.85 to 108.02 ppm, two units of its datasheet figure. With every short run at 50 steps a cycle, the supply sensitivity also read 0.18 % low and rj_ps moved from 8.798 to 8.785 ps.

## Cause

With the ring running, the mean of vcas and pfd reads a few microvolts off at 50 steps a cycle (vcasf against vcas 7.7 uV and pfg against pfd 0.5 uV when the first pass's deck at tt was rerun at 25 ps). The passes put each filtered node on its source as read at their own step. The run without kicks, at 200 steps a cycle, then starts with that error, and it reads the offsets that settle_error_ppm is made of (pfg moved from -16.02 to -16.36 uV, vcasf from -9.35 to -14.56 uV). A microvolt on pfg is worth about 6.6 ppm. The supply and probe runs read a frequency difference of 1 to 2 % against their baseline, so a step error of 0.1 % in frequency that does not cancel exactly still shows.

## Fix

Every short run takes 200 steps a cycle, the start passes included. Each row below is `signoff sim signoff/cuylo.toml noise --corner tt` on the extracted oscillator with the other blocks as schematics (24 December 2026). The processor time is the sum of the short runs in times.tsv, with the machine loaded 1.5 to 2 times over.

| short runs | processor time of the short runs | rj_ps | rj_frac_ps | settle_error_ppm | supply_mhz_per_ua |
|---|---|---|---|---|---|
| 4 ps (about 310 steps a cycle) | 255 s | 8.798 | 10.440 | 105.85 | 0.4905 |
| every run at 50 steps a cycle | 59 s | 8.785 | 10.429 | 107.86 | 0.4896 |
| later start passes at 50, the rest at 200 | 107 s | 8.798 | 10.439 | 108.02 | 0.4904 |
| every run at 200 steps a cycle | 154 s | 8.797 | 10.439 | 105.84 | 0.4904 |

With 200 steps a cycle every judged figure moved by at most one unit of its last printed digit, and the figures of the function, the node capacitance and the frozen points were unchanged. The same comparison at ss (estimate at 900 MHz, 5.29 ps) and ff (800 MHz) gave the figures below, each with the 4 ps step first.

| corner | rj_ps | rj_frac_ps | settle_error_ppm |
|---|---|---|---|
| tt | 8.798, 8.797 | 10.440, 10.439 | 105.85, 105.84 |
| ss | 10.533, 10.532 | 11.112, 11.112 | 166.29, 166.28 |
| ff | 8.555, 8.554 | 10.758, 10.757 | 94.48, 94.47 |

A short run now holds about 10,100 time points at tt and ff and 11,300 at ss, against 15,000 at 4 ps. The processor time of a whole run moves by up to 20 % with the machine's load, so compare the short runs' time points rather than the bench's total.
