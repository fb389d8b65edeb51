# CI time: simulations that no row reads

## What failed

The CI run on a clean clone of 76522e9 was green in 2949 s on 8 cores, but used about 24,000 s of processor time (from the benches' times.tsv files and the note on the long chains of runs). The rows keep every core busy to their end, so a shorter CI needs less processor time, not more runs side by side. About a quarter of it simulated nothing that a row reads (design review R45):

- signoff/cuylo_vco.toml reran the whole tuning deck (158 points a corner) for three rows that need the two ends of each band's control window;
- each circuit fault reran its bench at tt, ss and ff, though each slip fails its row at every corner;
- the oscillator's two crossing rows each ran all 158 points for one figure;
- the detector's and the drift monitor's crossing runs at ss, 125 C, 1.71 V and at ff, -40 C, 1.89 V were the plain ss and ff runs again, byte for byte;
- several runs went on past their last measurement, or solved the stopped oscillator at operating points that read nothing from it.

## Fix

Each bench now reads what its rows need, and every cut below keeps each judged figure as it was, to the last printed digit, unless the table says otherwise. Each line names the design run that checked it (`signoff sim signoff/cuylo.toml BENCH --corner X`, 24 December 2026, extracted oscillator with schematic blocks, beside other benches, so processor times carry some load).

| cut | check | processor time before | after |
|---|---|---|---|
| Each circuit fault names a twin of its row held at tt alone (drift_bw_temperature_low_typical, window_bound_default_min_typical), so the faults check reruns the drift and window benches at one corner | the twins read the same tt figures as the rows they copy | three corners a fault | one corner a fault |
| signoff/cuylo_vco.toml reads 32 points (0.50 and 1.20 V in each band, benches/vco_ends.sp) with the tuning deck's step and stop rules | tt: fmin_mhz 331.762, fmax_mhz 1324.5, overlap_min_pct 15.4699, equal to the whole sweep's | 606 s at tt | 114 s at tt |
| vco_span_min_hot_low reads the band ends (bench vco_ends) | ff, 125 C, 1.71 V: span_min_pct 17.194978437660964 before and after | 565 s | 92 s |
| vco_kvco_linearity_cold_high reads 0.50 to 1.15 V in each band (bench vco_slope) | ss, -40 C, 1.89 V: kvco_lin_pct 8.318770886423854 before and after | 564 s | 350 s |
| The tuning deck's readings stop 12 cycles at the lower frequency bound after the start, not 14, since the eleventh rise is the last read (doc/notes/vco-bench-points.md) | tt: all 158 points the same | 606 s (153,704 time steps) | 458 s (132,821) |
| A pump corner run stops at 110 ns, and a mismatch sample runs only the charge windows to 80 ns (doc/notes/pump-bench-run-length.md) | tt: every pump_point line and the spe_max_ps of all ten samples the same | 1550 s at tt, corner and samples | 890 s |
| The detector's crossing rows leave out ss at 125 C, 1.71 V and ff at -40 C, 1.89 V, which the plain rows judge | 13 runs instead of 15, every reading the same | 835 s over three corners | 734 s |
| The model and drift benches solve the pump's operating points without the oscillator and keep it for the filter's AC run alone (doc/notes/model-bench-processor-time.md, doc/notes/drift-loop-decks.md) | model at tt and ss and drift at tt: every printed figure the same; the model's leakage_a moved in its sixth digit | model 37.7 s, drift 117.8 s a corner | model 15.1 s, drift 35.0 s |
| The model's fine-code readings stop by the reading below each one | tt and ss: all 101 readings the same | 60.9 s | 36.6 s |
| The noise bench's level and probe runs take 200 steps a cycle of the target instead of about 310 (doc/notes/noise-start-pass-step.md) | rj_ps 8.798 to 8.797, 10.533 to 10.532, 8.555 to 8.554 ps at tt, ss, ff; settle_error_ppm moved by 0.01 ppm | 635 s over three corners | 473 s |
| The buffer bench stops its sweep after the first band below 600 MHz at 1.20 V (doc/notes/vcobuf-bench-point-history.md) | every remaining point the same at tt, ss and ff | 668 s over three corners | 504 s |
| The drift monitor runs at a 40 ns largest step, and its crossing rows leave out the plain ss and ff points (doc/notes/vmon-crossing-rows.md) | tt: thresholds and offsets within 0.39 uV, hysteresis within 0.53 uV, leakage within 4.5e-6 pA, against limits of millivolts and 10 pA | 376 s at tt with its samples | 163 s |
| The window bench drops the 0.9 times nominal trials, which fed no row | tt: every printed figure the same | 254 s | 248 s |
| The logic is placed at a density of 0.50 instead of 0.60 | setup slack 0.318 ns and hold slack 0.099 ns in the earlier trial | 17 % less | |
| The oscillator's en run and the divider's and realign runs stop just past their last reading | tt: every figure the same | 7.5 % and 3 % fewer time points in the divider and realign decks | |

Measured and not adopted, because a judged figure moved by more than its resolution:

| trial | what moved |
|---|---|
| loop bench tuning readings at 25 ps, settling run at 100 ps (doc/notes/loop-step-cuts.md) | the settling run stopped at 5 us instead of 7 us, and spe_ps read 2.7 ps against 43.7 ps |
| drift reads held 10 ns instead of 20 ns | drift_vctrl_low 0.690515 to 0.68953 V, drift_fine_reach_down 16.01 to 15.84 at tt |
| noise bench short runs at 50 steps a cycle | settle_error_ppm 105.85 to 107.86 ppm at tt |
| buffer bench skipping the points above 1000 MHz | each reading starts from the run before it, so duty_max_pct at ff moved from 50.0593 to 50.0252 % |
| realign runs at N = 12 three reference periods shorter | realign_delay_ps 321.764645 to 321.765308 ps at ss |
| the model's ripple run at ss alone | saves about 19 s a corner, but `make model CORNER=tt` then exits 1 on a healthy run, because `--corner` places every row of the bench at that corner |

## CI run after the cuts

CI on a clean clone of 9aab5c4 with an empty HOME (24 December 2026, nothing else running) was green in 2613 s on 8 cores:

| run | time | processor time | last line |
|---|---|---|---|
| `make layout-extract` | about 40 s | 29 s | |
| `signoff run -j 8 signoff/cuylo.toml` | 2612 s (spec 2467 s, faults 104 s) | 20,265 s | SIGNOFF OPEN cuylo (not signed off): 3 passed; open: spec |
| `signoff run -j 1 signoff/cuylo_vco.toml` | 1189 s (spec 677 s, DRC 410 s) | 397 s | SIGNOFF PASS cuylo_vco: 6 passed |
| `make setup test`, beside them | 828 s | 541 s | 634 passed, 5 xfailed |
| total | 2613 s | 21,232 s | |

The spec check met 144 of 145 items, and the one miss is the listed row vco_kvco_linearity_cold_high (8.32 % at ss, -40 C, 1.89 V). The faults check passed 3 of 3 in 104 s, against 415 to 493 s when each circuit fault reran three corners.

This misses both marks that the cuts were aimed at: 2613 s against 40 minutes (2400 s), and 21,232 s of processor time against 16,000 s. The rows keep every core busy from start to end, so the run's length is its processor time over 8 cores. The command benches' times.tsv files give the largest shares of the whole-design run:

| bench, three corners | processor time |
|---|---|
| loop | 3519 s |
| model | 2617 s |
| divider | 2029 s |
| drift | 1917 s |
| noise | 1648 s |
| realign | 822 s |
| window | 546 s |
| the deck benches (vco, vco_ends, vco_slope, pump, pfd, vcobuf, vmon, bias, lpf), the flow, the logic bench and the faults | about 7200 s |

A second CI on a clean clone of 3b1d8eb, whose code is the same as 9aab5c4's (the later commits add documents and doc/compare_datasheets.py with its test), was green in 2396 s with 19,480 s of processor time: whole design 18,587 s (spec 2252 s, faults 113 s), drawn oscillator 350 s, tests 521 s (642 passed, 5 xfailed), layout 22 s. Its datasheet is the same file, byte for byte, as the one committed from the run of 9aab5c4. The same code thus varies by about 9 % in processor time from run to run, and one run of two came within 40 minutes by 4 s.

Every simulation that these benches run now feeds a judged row, so a further 5,300 s must come from the readings themselves: the loop bench's settling run (about 700 s a corner), the model bench's tuning table and start-up runs, and the divider's three counting runs.

## Figures before and after

The table below compares the results table of doc/datasheet.md as committed before the cuts (written from the CI run of 13a711a) with the one that the CI run of 9aab5c4 wrote. It was written by `python3 doc/compare_datasheets.py BEFORE AFTER`, and each cell is the datasheet's figure to three digits. A figure that moved is marked "yes". The flow's three rows moved because the logic is placed at a density of 0.50, and the drift monitor's leakage and kick moved in their third digit with its 40 ns step. The detector's and the drift monitor's crossing rows were each split into one row a point, so the old rows read "split or removed" and the new ones "new row". Over the split rows of one old row, the worst figure at each corner equals the old row's figure, or the plain row's where the old figure came from the corner's own point, except where the 40 ns step moved it: the monitor's low offset (0.406 to 0.407 mV at tt, 0.419 to 0.420 mV at ss), its leakage (worst 4.95e-5 to 4.79e-5 pA at tt, 6.71e-4 to 5.82e-4 pA at ss, 2.06e-5 to 2.05e-5 pA at ff, against 10 pA) and its kick at ff (0.234 to 0.233 fC). At ss, 125 C, 1.71 V and at ff, -40 C, 1.89 V the plain ss and ff rows judge the same run, so pfd_dead_zone_cold_high and pfd_dead_zone_hot_low lose the cell of that corner and are marked "yes". The two twin rows of the faults are new.

| row | tt before | tt after | ss before | ss after | ff before | ff after | moved |
|---|---|---|---|---|---|---|---|
| `range_low` | 332 | 332 | 267 | 267 | 420 | 420 |  |
| `range_high` | 1324 | 1324 | 1117 | 1117 | 1553 | 1553 |  |
| `band_overlap` | 15.5 | 15.5 | 10.7 | 10.7 | 18.5 | 18.5 |  |
| `bandwidth_min` | 1.01 | 1.01 | 0.951 | 0.951 | 0.899 | 0.899 |  |
| `bandwidth_max` | 1.05 | 1.05 | 1.17 | 1.17 | 1.11 | 1.11 |  |
| `phase_margin` | 61.6 | 61.6 | 58.5 | 58.5 | 61.7 | 61.7 |  |
| `cold_start` | 22 | 22 | 21.9 | 21.9 | 20.6 | 20.6 |  |
| `relock` | 3.6 | 3.6 | 3.6 | 3.6 | 3.6 | 3.6 |  |
| `false_unlock` | 0 | 0 | 0 | 0 | 0 | 0 |  |
| `unlock_flag` | 0.3 | 0.3 | 0.3 | 0.3 | 0.3 | 0.3 |  |
| `jitter` | 8.8 | 8.8 | 10.5 | 10.5 | 8.55 | 8.55 |  |
| `ref_spur` |  |  | -100 | -100 |  |  |  |
| `static_phase` | 43.7 | 43.7 | 50.6 | 50.6 | 32.4 | 32.4 |  |
| `static_phase_codes` | 36.7 | 36.7 | 60.9 | 60.9 | 29.2 | 29.2 |  |
| `static_phase_mismatch` | 32.9 to 89.4 | 32.9 to 89.4 |  |  |  |  |  |
| `power` | 4.48 | 4.48 |  |  |  |  |  |
| `logic_power` | 6.25 | 6.28 |  |  |  |  | yes |
| `lock_typical` | 1 | 1 |  |  |  |  |  |
| `lock` | 1 | 1 | 1 | 1 | 1 | 1 |  |
| `model_agreement` | 10.2 | 10.2 | 6.78 | 6.78 | 11.9 | 11.9 |  |
| `logic_bench` | 0 | 0 |  |  |  |  |  |
| `logic_reset` | 0 | 0 |  |  |  |  |  |
| `flow_setup` | 0.253 | 0.318 |  |  |  |  | yes |
| `flow_hold` | 0.15 | 0.0994 |  |  |  |  | yes |
| `flow_route` | 0 | 0 |  |  |  |  |  |
| `jitter_fractional` | 10.4 | 10.4 | 11.1 | 11.1 | 10.8 | 10.8 |  |
| `relock_fast` | 3.6 | 3.6 | 3.6 | 3.6 | 3.6 | 3.6 |  |
| `loop_start_in_lock` | 26.1 | 26.1 | 34.1 | 34.1 | 27.8 | 27.8 |  |
| `loop_settled` | -0.0791 | -0.0791 | -1.48 | -1.48 | 2.3 | 2.3 |  |
| `loop_correction` | 0.904 | 0.904 | 0.916 | 0.916 | 0.876 | 0.876 |  |
| `phase_margin_top_trim` | 59.5 | 59.5 | 55.1 | 55.1 | 60.4 | 60.4 |  |
| `noise_filters_settled` | 106 | 106 | 166 | 166 | 94.5 | 94.5 |  |
| `drift_vctrl_low` | 0.691 | 0.691 | 0.836 | 0.836 | 0.78 | 0.78 |  |
| `drift_vctrl_high` | 0.989 | 0.989 | 0.89 | 0.89 | 0.882 | 0.882 |  |
| `drift_fine_low` | 64 | 64 | 64 | 64 | 64 | 64 |  |
| `drift_fine_high` | 64 | 64 | 64 | 64 | 64 | 64 |  |
| `drift_bw_temperature_low` | 0.767 | 0.767 | 0.95 | 0.95 | 0.88 | 0.88 |  |
| `drift_bw_temperature_high` | 1.02 | 1.02 | 1.03 | 1.03 | 1.28 | 1.28 |  |
| `drift_pm_moved` | 59.4 | 59.4 | 57.2 | 57.2 | 60.7 | 60.7 |  |
| `drift_fine_reach_down` | 16 | 16 | 3.99 | 3.99 | 2.02 | 2.02 |  |
| `drift_fine_reach_up` | 13.9 | 13.9 | 3.56 | 3.56 | 1.89 | 1.89 |  |
| `vco_fast_band_reach` |  |  | 1117 | 1117 |  |  |  |
| `vco_span_min` | 24.4 | 24.4 | 21.4 | 21.4 | 25.5 | 25.5 |  |
| `vco_kvco_linearity` | 4.18 | 4.18 | 3.15 | 3.15 | 5.06 | 5.06 |  |
| `vco_power` | 2.48 | 2.48 |  |  |  |  |  |
| `vcobuf_duty_min` | 49.7 | 49.7 | 49.9 | 49.9 | 49.2 | 49.2 |  |
| `vcobuf_duty_max` | 50 | 50 | 50.1 | 50.1 | 50.1 | 50.1 |  |
| `vcobuf_power` | 0.954 | 0.954 |  |  |  |  |  |
| `vco_drift` | 1.15 | 1.15 | 1.98 | 1.98 | 4.41 | 4.41 |  |
| `vco_pushing` | 0.502 | 0.502 | 0.684 | 0.684 | 0.331 | 0.331 |  |
| `vco_fine_reach_down` | 7.47 | 7.47 | 4.42 | 4.42 | 1.86 | 1.86 |  |
| `vco_fine_reach_up` | 6.91 | 6.91 | 4.06 | 4.06 | 1.73 | 1.73 |  |
| `vco_span_min_hot_low` |  |  |  |  | 17.2 | 17.2 |  |
| `vco_kvco_linearity_cold_high` |  |  | 8.32 | 8.32 |  |  |  |
| `divider_ratio_errors` | 0 | 0 | 0 | 0 | 0 | 0 |  |
| `divider_fmax` | 1900 | 1900 | 1600 | 1600 | 2300 | 2300 |  |
| `divider_power` | 0.444 | 0.444 |  |  |  |  |  |
| `divider_realign_error` | 1.14 | 1.14 | 1.62 | 1.62 | 1.23 | 1.23 |  |
| `divider_realign_delay` | 158 | 158 | 322 | 322 | 47.7 | 47.7 |  |
| `pfd_reset_delay_min` | 322 | 322 | 395 | 395 | 253 | 253 |  |
| `pfd_reset_delay_max` | 322 | 322 | 395 | 395 | 253 | 253 |  |
| `pfd_dead_zone` | 1.04 | 1.04 | 1.04 | 1.04 | 1.04 | 1.04 |  |
| `cp_mismatch` | 1.02 | 1.02 | 0.666 | 0.666 | 1.04 | 1.04 |  |
| `cp_icp_code0_min` | 6.62 | 6.62 | 5.39 | 5.39 | 8.13 | 8.13 |  |
| `cp_icp_code0_max` | 6.62 | 6.62 | 5.39 | 5.39 | 8.13 | 8.13 |  |
| `cp_icp_code7_min` | 26.5 | 26.5 | 21.5 | 21.5 | 32.4 | 32.4 |  |
| `cp_icp_code7_max` | 26.5 | 26.5 | 21.5 | 21.5 | 32.4 | 32.4 |  |
| `pfd_reset_delay_min_crossings` | 304 |  | 351 |  | 253 |  | row split or removed |
| `pfd_reset_delay_max_crossings` | 340 |  | 395 |  | 286 |  | row split or removed |
| `pfd_dead_zone_cold_high` | 1.03 | 1.03 | 1.02 | 1.02 | 1.04 |  | yes |
| `pfd_dead_zone_hot_low` | 1.05 | 1.05 | 1.04 |  | 1.07 | 1.07 | yes |
| `startup_en` | 0.811 | 0.811 | 0.879 | 0.879 | 0.657 | 0.657 |  |
| `startup_fine` | 0.233 | 0.233 | 0.248 | 0.248 | 0.195 | 0.195 |  |
| `startup_release` | 0.0534 | 0.0534 | 0.0367 | 0.0367 | 0.0586 | 0.0586 |  |
| `startup_release_nodes` | 0.804 | 0.804 |  |  |  |  |  |
| `window_bound_default_min` | 4.98 | 4.98 | 6.21 | 6.21 | 3.99 | 3.99 |  |
| `window_bound_default_max` | 4.98 | 4.98 | 6.21 | 6.21 | 3.99 | 3.99 |  |
| `window_missed` | 0 | 0 | 0 | 0 | 0 | 0 |  |
| `window_false_sets` | 0 | 0 | 0 | 0 | 0 | 0 |  |
| `window_clear_failures` | 0 | 0 | 0 | 0 | 0 | 0 |  |
| `vmon_low_offset` | 0.331 | 0.331 | 0.373 | 0.373 | 0.308 | 0.308 |  |
| `vmon_high_offset` | 0.241 | 0.241 | 0.358 | 0.358 | 0.169 | 0.169 |  |
| `vmon_low_offset_mismatch` | 0.641 to 6.62 | 0.641 to 6.62 |  |  |  |  |  |
| `vmon_high_offset_mismatch` | 0.289 to 3.46 | 0.289 to 3.46 |  |  |  |  |  |
| `vmon_low_hysteresis` | 12.1 | 12.1 | 11.8 | 11.8 | 12.3 | 12.3 |  |
| `vmon_high_hysteresis` | 12.6 | 12.6 | 12.6 | 12.6 | 12.5 | 12.5 |  |
| `vmon_power` | 7.5 | 7.5 | 5.95 | 5.95 | 9.75 | 9.75 |  |
| `vmon_leakage` | 4.76e-05 | 4.69e-05 | 0.000207 | 0.000201 | 3.92e-06 | 3.51e-06 | yes |
| `vmon_kick` | 0.189 | 0.189 | 0.167 | 0.166 | 0.22 | 0.22 | yes |
| `vmon_levels` | 0 | 0 | 0 | 0 | 0 | 0 |  |
| `vmon_low_offset_crossings` | 0.406 |  | 0.419 |  | 0.468 |  | row split or removed |
| `vmon_high_offset_crossings` | 0.194 |  | 0.358 |  | 0.711 |  | row split or removed |
| `vmon_low_hysteresis_crossings` | 12.6 |  | 13 |  | 12.3 |  | row split or removed |
| `vmon_high_hysteresis_crossings` | 13.3 |  | 13.7 |  | 12.8 |  | row split or removed |
| `vmon_power_crossings` | 8.87 |  | 7.55 |  | 11.2 |  | row split or removed |
| `vmon_leakage_crossings` | 4.95e-05 |  | 0.000671 |  | 2.06e-05 |  | row split or removed |
| `vmon_kick_crossings` | 0.215 |  | 0.196 |  | 0.234 |  | row split or removed |
| `vmon_levels_crossings` | 0 |  | 0 |  | 0 |  | row split or removed |
| `bias_settle` | 0.944 | 0.944 | 1.22 | 1.22 | 0.681 | 0.681 |  |
| `bias_ib_vco` | 10 | 10 | 10.6 | 10.6 | 9.84 | 9.84 |  |
| `bias_ib_cp` | 10 | 10 | 10.6 | 10.6 | 9.84 | 9.84 |  |
| `bias_ib_wd` | 10 | 10 | 10.6 | 10.6 | 9.84 | 9.84 |  |
| `bias_icp_ref` | 9.99 | 9.99 | 8 | 8 | 12.4 | 12.4 |  |
| `bias_iwd_ref` | 9.99 | 9.99 | 8 | 8 | 12.4 | 12.4 |  |
| `bias_icp_track` | -0.046 | -0.046 | -0.0744 | -0.0744 | -0.00206 | -0.00206 |  |
| `bias_off_current` | 0.00227 | 0.00227 | 0.0649 | 0.0649 | 0.00216 | 0.00216 |  |
| `bias_power` | 180 | 180 | 159 | 159 | 210 | 210 |  |
| `lpf_force_settle` | 0.973 | 0.973 | 1.25 | 1.25 | 0.671 | 0.671 |  |
| `lpf_zero` | 109 | 109 | 82.1 | 82.1 | 145 | 145 |  |
| `lpf_p2` | 3.25 | 3.25 | 2.45 | 2.45 | 4.35 | 4.35 |  |
| `lpf_p3` | 33.4 | 33.4 | 25.6 | 25.6 | 43.8 | 43.8 |  |
| `lpf_tap_low` | 30.6 | 30.6 | 30.6 | 30.6 | 30.5 | 30.5 |  |
| `lpf_tap_mid` | 47.1 | 47.1 | 47.2 | 47.2 | 47.1 | 47.1 |  |
| `lpf_tap_high` | 63.7 | 63.7 | 63.7 | 63.7 | 63.7 | 63.7 |  |
| `lpf_off_leak` | 4.97 | 4.97 | 39 | 39 | 5.99 | 5.99 |  |
| `range_low (cuylo_vco)` | 332 | 332 | 267 | 267 | 420 | 420 |  |
| `range_high (cuylo_vco)` | 1324 | 1324 | 1117 | 1117 | 1553 | 1553 |  |
| `band_overlap (cuylo_vco)` | 15.5 | 15.5 | 10.7 | 10.7 | 18.5 | 18.5 |  |
| `pfd_reset_delay_min_cold_low` |  | 329 |  | 383 |  | 273 | new row |
| `pfd_reset_delay_min_hot_high` |  | 310 |  | 360 |  | 259 | new row |
| `pfd_reset_delay_min_cold_high` |  | 304 |  | 351 |  |  | new row |
| `pfd_reset_delay_min_hot_low` |  | 340 |  |  |  | 286 | new row |
| `pfd_reset_delay_max_cold_low` |  | 329 |  | 383 |  | 273 | new row |
| `pfd_reset_delay_max_hot_high` |  | 310 |  | 360 |  | 259 | new row |
| `pfd_reset_delay_max_cold_high` |  | 304 |  | 351 |  |  | new row |
| `pfd_reset_delay_max_hot_low` |  | 340 |  |  |  | 286 | new row |
| `vmon_low_offset_cold_low` |  | 0.324 |  | 0.38 |  | 0.275 | new row |
| `vmon_low_offset_cold_high` |  | 0.362 |  | 0.42 |  |  | new row |
| `vmon_low_offset_hot_low` |  | 0.407 |  |  |  | 0.468 | new row |
| `vmon_low_offset_hot_high` |  | 0.385 |  | 0.374 |  | 0.404 | new row |
| `vmon_high_offset_cold_low` |  | 0.194 |  | 0.235 |  | 0.204 | new row |
| `vmon_high_offset_cold_high` |  | 0.152 |  | 0.18 |  |  | new row |
| `vmon_high_offset_hot_low` |  | 0.035 |  |  |  | 0.711 | new row |
| `vmon_high_offset_hot_high` |  | 0.0323 |  | 0.314 |  | 0.626 | new row |
| `vmon_low_hysteresis_cold_low` |  | 11.5 |  | 11.7 |  | 11.2 | new row |
| `vmon_low_hysteresis_cold_high` |  | 12.5 |  | 12.7 |  |  | new row |
| `vmon_low_hysteresis_hot_low` |  | 11.4 |  |  |  | 11 | new row |
| `vmon_low_hysteresis_hot_high` |  | 12.6 |  | 13 |  | 12.3 | new row |
| `vmon_high_hysteresis_cold_low` |  | 11.8 |  | 12.3 |  | 11.5 | new row |
| `vmon_high_hysteresis_cold_high` |  | 12.8 |  | 13.1 |  |  | new row |
| `vmon_high_hysteresis_hot_low` |  | 12.2 |  |  |  | 11.8 | new row |
| `vmon_high_hysteresis_hot_high` |  | 13.3 |  | 13.7 |  | 12.8 | new row |
| `vmon_power_cold_low` |  | 6.42 |  | 5.52 |  | 7.62 | new row |
| `vmon_power_cold_high` |  | 8.23 |  | 7.09 |  |  | new row |
| `vmon_power_hot_low` |  | 6.99 |  |  |  | 8.75 | new row |
| `vmon_power_hot_high` |  | 8.87 |  | 7.55 |  | 11.2 | new row |
| `vmon_leakage_cold_low` |  | 4.79e-05 |  | 0.000582 |  | 4.07e-06 | new row |
| `vmon_leakage_cold_high` |  | 4.58e-05 |  | 0.000218 |  |  | new row |
| `vmon_leakage_hot_low` |  | 4.61e-06 |  |  |  | 2.05e-05 | new row |
| `vmon_leakage_hot_high` |  | 1.49e-05 |  | 0.000188 |  | 7.78e-06 | new row |
| `vmon_kick_cold_low` |  | 0.168 |  | 0.146 |  | 0.186 | new row |
| `vmon_kick_cold_high` |  | 0.201 |  | 0.181 |  |  | new row |
| `vmon_kick_hot_low` |  | 0.185 |  |  |  | 0.202 | new row |
| `vmon_kick_hot_high` |  | 0.215 |  | 0.196 |  | 0.233 | new row |
| `vmon_levels_cold_low` |  | 0 |  | 0 |  | 0 | new row |
| `vmon_levels_cold_high` |  | 0 |  | 0 |  |  | new row |
| `vmon_levels_hot_low` |  | 0 |  |  |  | 0 | new row |
| `vmon_levels_hot_high` |  | 0 |  | 0 |  | 0 | new row |
| `drift_bw_temperature_low_typical` |  | 0.767 |  |  |  |  | new row |
| `window_bound_default_min_typical` |  | 4.98 |  |  |  |  | new row |
