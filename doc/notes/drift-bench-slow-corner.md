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

The bench now runs each of the six cases in a thread of its own, from its band search to its tracking check, since the cases share no reading. The band search reads one step ahead: with the band it needs next, it reads the two bands it could need after it, side by side, so a search takes three rounds instead of five, and the band kept is the plain search's (a test compares the two over fast, slow and in-between tables). Each curve point starts from the 800 MHz bounds instead of the last reading's, so the points of a curve run side by side; this moved the figures at ss by less than 0.1 % (drift_vctrl_low 0.8362 to 0.8357 V, drift_bw_temperature_low 0.9506 to 0.9499 MHz). The pump and filter deck runs beside the readings.

`signoff sim signoff/cuylo.toml drift --corner ss` then took 274 s with nothing else running (it took 553 s with the three side-by-side runs and 473 s with the points dealt over the runs by temperature): the case calibrated at -40 C and 1.71 V sets the time, 105 s of search and 122 s for its curve point at 1.15 V, which needs the 1 us read. At tt the bench took 134 s (drift_bw_temperature_low 0.7666 MHz, drift_bw_temperature_high 1.0249 MHz, drift_pm_moved 59.42 deg, fine reach 16.0 and 13.9 D) and at ff 133 s (0.8802 MHz, 1.2810 MHz, 60.69 deg, 2.02 and 1.89 D). Every drift row was met at the three corners in these design runs (schematic blocks, extracted oscillator).

The divider bench's three runs (top rate, 600 MHz, ratio walk) share nothing either and now run side by side: `signoff sim signoff/cuylo.toml divider --corner tt` took 182 s, against 441 s in the 861ed5a CI run, with the same figures (0 ratio errors, 1900 MHz, 0.4435 mW).
