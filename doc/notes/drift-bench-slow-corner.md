# Drift bench at the slow corner, and the trimmed bandwidth after a cold-to-hot move

## What failed

The drift bench had not been run at ss since its readings were made settled. `signoff sim signoff/cuylo.toml drift --corner ss` (23 December 2026) stopped in its first band search with an ngspice error, and after that was mended it stopped again in the calibration deck on an unsettled reading. At tt the same day, on the redrawn oscillator, the bench met every row but one: drift_bw_temperature_low read 0.7492 MHz against 0.75 MHz.

## Cause

- The band search starts from an 800 MHz guess, and at ss the middle band runs near 450 MHz. The first transient was too short for seven edges, so the read's measure failed. The deck reads again over three times the time, but the bench treated ngspice's "out of interval" line of the first measure as a failed run.
- The read from 300 ns after the start also took its stop time from the guess rather than from the short read, so it ended before seven edges at 450 MHz. Where it had edges, the header gate was still 0.34 mV from its source at ss and 125 C (the limit is 0.3 mV, worth 0.2 % of frequency).
- At tt the gain trim at -40 C, 1.8 V picked pump code 0 in the band whose tuning voltage is 0.71 V. There the local tuning gain (320 MHz/V) is below the mean over the trim's taps, so the trimmed bandwidth is 0.828 MHz, and the move to 125 C lowers both the tuning gain (to 280 MHz/V) and the pump current (6.53 to 6.23 uA), which gives 0.749 MHz. The other corners read 0.929 (ss) and 0.861 MHz (ff) in the same row, and the highest figure after a temperature move was 1.001 MHz at tt, so the bandwidth sat low in its window rather than spread too wide.

## Fix

- benches/spice.py takes a list of retried measures whose "out of interval" errors a deck expects; the drift bench and the model's tuning deck name their read measures. A reading that still fails prints "measured N failed" or "tune ... failed", which the bench's parser refuses.
- The drift bench's later reads take their stop time from the last read, and a reading whose gates are still off at 300 ns is read once more from 1 us.
- R1 was lengthened by 2 % (three units of 18.4 um, 27.6 kOhm), which raises every trimmed bandwidth by about 2 % and moves the zero from 111 to 109 kHz (lpf bench at tt, 108.8 kHz). The trim's design value stays 27 kOhm.

After the fix the bench ran at ss in 12.8 minutes and met every row there: drift_bw_temperature_low 0.929 MHz, drift_bw_temperature_high 1.010 MHz, drift_pm_moved 57.7 deg, fine reach 3.96 D down and 3.55 D up (before the R1 change). At ff it met every row in 6.1 minutes: 0.861 and 1.251 MHz, 60.9 deg, 2.01 and 1.89 D (before the R1 change).

With R1 at 27.6 kOhm, `signoff sim signoff/cuylo.toml drift --corner tt` (23 December 2026) met every row: drift_bw_temperature_low 0.766 MHz (the cold-to-hot case, pump code 0, 0.847 MHz at the trim point), drift_bw_temperature_high 1.025 MHz, drift_pm_moved 59.4 deg. The diagonal from 125 C, 1.71 V to -40 C, 1.89 V, which no row judges, reads 1.359 MHz after the move, because the pump current rises by 19 % with the supply and the cold; the bandwidth rows of the specification are judged after a trim at the corner itself (model bench).

## Time

In the CI run on a clean clone of ec4cbc9 the drift bench took 13.2 minutes at ss, and the rerun of the same bench under the model's circuit fault took 12.5 minutes after every other check had ended, the longest stretch of the faults check. Each of the bench's decks now runs its points in up to three ngspice runs side by side. `signoff sim signoff/cuylo.toml drift --corner ss` then took 9.2 minutes with the same figures to the last digit.

In the next CI run (clean clone of 861ed5a, sign-off on eight cores), one of the three side-by-side runs of the first band search at ff stopped with "could not find a valid modelname" for the header's lvt pfet, so every drift row had no figure at ff and the model's circuit fault could not be judged. benches/spice.py wrote the folder's .spiceinit again before every run, and a run that started while another truncated it read it without ngbehavior=hsa, which the kit's binned models need. The file is now written whole under a temporary name and renamed into place, and left alone when it already holds the settings. The two start-up runs of the model bench, which also start side by side in one folder, had the same hazard. The whole-design sign-off of that run otherwise took 1992 s for its rows and 585 s for its faults; CI was not run again after this fix.

## Time, second pass

CI on 095ae6f took 2730 s, still over the 45 minutes. The longest stretch after the rows was the model's circuit fault, which reruns the drift bench at every corner: 584 s in the 861ed5a run, most of it the bench at ss. The files of `signoff sim signoff/cuylo.toml drift --corner ss` showed why: one of the three side-by-side runs of every deck took three times as long as the others, because it held the points at -40 C and 1.71 V, whose header gate needs the reads from 300 ns and 1 us, and the pump and filter deck (76 s) waited for every oscillator reading although it needs none of them.

First try (dd56c6d): each of the six cases ran in a thread of its own, the band search read one step ahead (the band it needs next and the two it could need after it, side by side), and each deck's points were dealt over three side-by-side runs. Alone at ss the bench took 274 s, but it started about 90 ngspice runs a corner, each of which loads the kit's models again, and read a third more points. In CI on a clean clone of dd56c6d the three corners together ran about 50 simulations at once on 8 cores, the loop, flow and logic benches that ran beside them took 37 to 81 % longer than in the 861ed5a run, the rows took 2438 s instead of 1992 s, and CI took 2946 s (green, SIGNOFF OPEN on the one listed row, cuylo_vco PASS).

Second try: each case still runs in a thread of its own from its band search to its tracking check, since the cases share no reading, but one ngspice run at a time: one run a search step, one for the curve, one for the moved point and one for the check, about 45 runs a corner, and no read-ahead. Each curve point starts from the 800 MHz bounds instead of the last reading's; this moved the figures at ss by less than 0.1 % (drift_vctrl_low 0.8362 to 0.8357 V, drift_bw_temperature_low 0.9506 to 0.9499 MHz). The pump and filter deck runs beside the readings. `signoff sim signoff/cuylo.toml drift --corner ss` took 348 s with 741 s of processor time and gave the first try's figures to the last digit; the case calibrated at -40 C and 1.71 V sets the time. The first try's runs at tt (134 s) and ff (133 s) met every drift row: drift_bw_temperature_low 0.7666 and 0.8802 MHz, drift_bw_temperature_high 1.0249 and 1.2810 MHz, drift_pm_moved 59.42 and 60.69 deg, fine reach 16.0 / 13.9 and 2.02 / 1.89 D (schematic blocks, extracted oscillator).

The divider bench's three runs (top rate, 600 MHz, ratio walk) share nothing either and now run side by side: `signoff sim signoff/cuylo.toml divider --corner tt` took 182 s, against 441 s in the 861ed5a CI run, with the same figures (0 ratio errors, 1900 MHz, 0.4435 mW). The window detector's bench, which the window fault reruns at three corners on two of the faults check's slots (474 s in the dd56c6d CI run), runs benches/window.sp for bound codes 0 and 1 and for codes 2 and 3 side by side (benches/window.py): `signoff sim signoff/cuylo.toml window --corner ss` took 88 s against 171 s, with the same figures.

In CI on a clean clone of 13a711a (second try, 23 December) the rows took 2810 s and CI 3924 s, green (SIGNOFF OPEN on the one listed row, cuylo_vco PASS). That run is no measure of the faults check, because the two `--release` runs were started beside it 2736 s in. The benches that the change does not touch ran 10 to 18 % slower than in the 861ed5a run before any drift run started (model at tt 875 s against 740 s, noise at tt 618 s against 549 s, vco at tt 447 s against 387 s), and the loop bench at tt took 1413 s against 856 s once the three corners' drift runs started beside it, with 6 case threads and the pump and filter deck each. The next step was to hold each bench to a fixed count of ngspice runs at once, so that the three corners' drift runs do not crowd the loop, flow and logic benches. The drift bench now runs at most four readings at once; the CI run that followed, and why the rows still took as long, are in doc/notes/ci-time-long-chains.md.
