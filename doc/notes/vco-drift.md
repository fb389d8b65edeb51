# Oscillator drift, fine DAC and the drift bench

With band and vtune held, the oscillator's frequency moves with temperature and supply. The loop absorbs that move through vctrl, and the drift tracking moves the fine DAC one code at a time so that vctrl stays between the drift monitor's thresholds. The oscillator is built so that the drift (D) stays within 10 % over -40 to 125 C and 1.71 to 1.89 V at every process, the pushing within 1 % per 100 mV, and the DAC reaches at least 1.25 D on each side of code 64.

## Design

The ring's current comes from two sources that do not follow vdd. The fixed share is a vgs / R reference, copied through the fine DAC and a 2.4 kHz filter into a cascoded header. The tuning share is a source-degenerated converter on vtune. Both headers feed vring through one cascode, and their gates are referred to vdd, so a supply step moves neither current. The ring's own frequency at a fixed current rises 2 to 3 % from -40 to 125 C and falls about 0.2 % per 100 mV through the band switches' drive.

The temperature slopes cancel. At a fixed vtune the converter's current rises with temperature as its threshold falls. The reference falls, because xm1 runs in moderate inversion, where its gate-source voltage drops by about 3 %, while xrr rises by 9 %. xm1's size sets the balance. The constant-gm current of the bias block only biases xm1 and the cascodes, where its own slope matters little.

The DAC adds 0 to 127 units of 0.25 uA to 336 fixed units, so code 64 is 400 units and the fixed share can move by 16 % either way, which is about 9 % of frequency. Each step is 0.14 to 0.20 % of frequency and passes through the filter, whose time constant of about 50 to 70 us (1.5 MOhm against the MIM and the header gates, estimated from their areas) is two hundred times the loop's settling time. The drift tracking steps once every eight lock windows (about 5 us), so after a large move it can run ten codes or more past the point where vctrl comes back inside. The overshoot moves vctrl towards the middle of the window, by up to about 40 mV.

## Fine step at the detector

An abrupt step of a share d of the frequency moves the phase at the detector by about 213 ns times d in the linear loop model, which gives 0.43 ns for 0.2 %, close to the 0.39 ns of the plan. Through a first-order lag of 2.85 us the peak falls to 70 ns times d, and it falls further with the present lag of 50 us or more. A step of 0.2 % therefore moves the detector's phase by well under 0.14 ns, inside the 0.15 ns that the budget allows. These figures are estimates from the model, not from a transient of the oscillator. They come from model/linear.py's filter_impedance and pump_current_for with the drawn filter, Kvco 247 MHz/V, N = 12 and Icp for a 0.64 MHz crossover, without the sampling delay, and the step response of d / (s^2 (1 + s tau) (1 + L)) from python-control, run outside the project's scripts. The filter's time constant was estimated from the device areas and was not simulated.

## Figures at each corner

The oscillator bench's figures (schematic, `signoff sim` with the oscillator's rows, one corner at a time, held band nearest 800 MHz at vtune 0.85 V):

| figure | tt | ss | ff | limit |
|---|---|---|---|---|
| held band | 6 | 3 | 9 | |
| drift_pct | 1.66 | 2.33 | 4.71 | 10 at most |
| pushing_pct_per_100mv | 0.59 | 0.80 | 0.40 | 1 at most |
| fine reach down, up (% of frequency) | 9.08, 8.41 | 9.36, 8.65 | 8.70, 8.08 | |
| fine_reach_down_d, fine_reach_up_d | 5.48, 5.08 | 4.02, 3.72 | 1.85, 1.72 | 1.25 at least |
| fine_step_pct | 0.139 | 0.200 | 0.150 | |

Held frequency at tt in MHz (band 6, vtune 0.85 V):

| temperature | 1.71 V | 1.8 V | 1.89 V |
|---|---|---|---|
| -40 C | 761.8 | 766.4 | 769.9 |
| 27 C | 770.2 | 772.4 | 774.0 |
| 125 C | 773.3 | 774.1 | 774.6 |

At ff the same table reads 786.3 to 792.0 MHz at -40 C, 791.4 to 793.8 MHz at 27 C and 822.1 to 823.6 MHz at 125 C, so the ff drift comes from the hot end. The first oscillator drifted 13 to 16 % and pushed 8 to 9 % per 100 mV.

## Drift bench

`benches/drift.py` is a command bench with every block as a cell (signoff/parts/drift.toml). For each process it runs six cases, each calibrated at one point and moved to another:

| case | calibration | moved |
|---|---|---|
| cold_to_hot | -40 C, 1.8 V | 125 C, 1.8 V |
| hot_to_cold | 125 C, 1.8 V | -40 C, 1.8 V |
| low_to_high | 27 C, 1.71 V | 27 C, 1.89 V |
| high_to_low | 27 C, 1.89 V | 27 C, 1.71 V |
| cold_low_to_hot_high | -40 C, 1.71 V | 125 C, 1.89 V |
| hot_low_to_cold_high | 125 C, 1.71 V | -40 C, 1.89 V |

Every frequency comes from a transient of its own, of the bias block, the oscillator and the buffer loaded as the divider loads it. The transient starts at the operating point with settle held high and reads six periods from 20 ns after t = 0. The bench averages the header gate's and the cascode gate's offsets from their bypass sources over the read and refuses any reading where either is worth more than 0.1 % of frequency (0.14 mV on the header gate, 12 mV on the cascode gate). See the note on the drift bench's settled readings for why it reads this way.

At the calibration point the bench emulates band search as the sequencer runs it: fine at 64, vtune at the middle tap (0.85 V scaled by VDD / 1.8), a binary search from band 8 on the fb count over 32 reference cycles at N = 8 (the count read low by less than one), then the neighbour check that keeps the band whose count lies nearer 4 N. The target is 800 MHz. It then finds vctrl for the target in that band from three points of its tuning curve, at vtune 0.55, 0.85 and 1.15 V.

At the moved point it reads the kept band at fine code 64 at vtune 0.45, 0.8 and 1.15 V, and at codes 0 and 127 at the calibration's vctrl. The drift of the case (D) is the change of the frequency at code 64 and the calibration's vctrl from 800 MHz. The fine reach is the change from code 64 to code 0 (down) and to code 127 (up) at the same point, as a multiple of the size of D, and the DAC must reach 1.25 D each way. The drift tracking is then emulated on a surface that scales the curve at code 64 by the measured reach, linear in the code: fine moves one code at a time until vctrl for the target lies between the monitor's thresholds. The thresholds are 0.65 V and 1.05 V scaled by VDD / 1.8, which the monitor's own bench meets within 0.71 mV at every corner and crossing (see the note on the monitor's thresholds). Where the tracking stepped, two more readings at the code reached check vctrl by simulation. A code that would lie outside 0 to 127 is counted on along the DAC's measured slope, so the fine rows show how far the DAC falls short.

The bench prints, for each case, the drift, vctrl before and after the tracking, the code reached, the fine reach and the loop's bandwidth and phase margin at the moved point. Over the cases it prints these figures, which its rows judge:

| row | figure | limit |
|---|---|---|
| drift_vctrl_low | drift.vctrl_after_min_v | 0.60 V at least |
| drift_vctrl_high | drift.vctrl_after_max_v | 1.10 V at most |
| drift_fine_low | drift.fine_min | 0 at least |
| drift_fine_high | drift.fine_max | 127 at most |
| drift_fine_reach_down | drift.fine_reach_down_min | 1.25 at least |
| drift_fine_reach_up | drift.fine_reach_up_min | 1.25 at least |
| drift_bw_temperature_low | drift.bw_temp_moved_min_mhz | 0.75 MHz at least |
| drift_bw_temperature_high | drift.bw_temp_moved_max_mhz | 1.35 MHz at most |
| drift_pm_moved | drift.pm_moved_min_deg | 55 deg at least |

It also prints the widest drift and the pushing from the two supply cases, which the oscillator bench's rows judge.

The runs below took 15.5 minutes (tt) and 16.5 minutes (ff) on a shared machine, 12.4 and 13.3 minutes of one thread. The bench before this change took 19.1 minutes of one thread at ff.

Results at tt and ff come from `signoff sim signoff/cuylo.toml drift --corner tt --schematic` and the same command with `--corner ff`, run on 23 December 2026 on the schematic blocks and the schematic oscillator with 2 um bypass switches and the 40 uA cascode bias. The reach is given as a multiple of the case's own drift.

Results at tt:

| case | band | vctrl at calibration (V) | vctrl moved (V) | fine | vctrl tracked (V) | drift (%) | reach down, up (D) | bandwidth (MHz) | margin (deg) |
|---|---|---|---|---|---|---|---|---|---|
| cold_to_hot | 7 | 0.893 | 0.898 | 64 | 0.898 | -0.20 | 38.0, 35.5 | 0.934 | 62.4 |
| hot_to_cold | 7 | 0.899 | 0.890 | 64 | 0.890 | +0.36 | 26.3, 23.8 | 1.073 | 61.8 |
| low_to_high | 7 | 0.893 | 0.885 | 64 | 0.885 | +0.33 | 26.5, 24.4 | 1.090 | 61.7 |
| high_to_low | 7 | 0.886 | 0.892 | 64 | 0.892 | -0.23 | 36.8, 33.9 | 0.961 | 62.3 |
| cold_low_to_hot_high | 7 | 0.901 | 0.898 | 64 | 0.898 | +0.09 | 83.3, 77.2 | 0.988 | 62.1 |
| hot_low_to_cold_high | 7 | 0.900 | 0.884 | 64 | 0.884 | +0.70 | 13.7, 12.4 | 1.425 | 59.3 |

Every moved vctrl already lies between the thresholds at tt, so the tracking does not step. The fine DAC reaches 6.9 to 9.6 % of frequency each way at the moved points.

Results at ff:

| case | band | vctrl at calibration (V) | vctrl moved (V) | fine | vctrl tracked (V) | drift (%) | reach down, up (D) | bandwidth (MHz) | margin (deg) |
|---|---|---|---|---|---|---|---|---|---|
| cold_to_hot | 10 | 0.902 | 0.824 | 64 | 0.824 | +2.60 | 2.48, 2.34 | 0.872 | 62.5 |
| hot_to_cold | 10 | 0.824 | 0.900 | 64 | 0.900 | -3.17 | 3.01, 2.82 | 1.294 | 61.2 |
| low_to_high | 9 | 0.718 | 0.709 | 64 | 0.709 | +0.32 | 29.6, 26.5 | 1.051 | 62.2 |
| high_to_low | 10 | 0.905 | 0.913 | 64 | 0.913 | -0.30 | 27.2, 25.4 | 0.908 | 62.3 |
| cold_low_to_hot_high | 9 | 0.724 | 0.610 | 41 | 0.686 | +4.09 | 1.79, 1.66 | 1.029 | 62.2 |
| hot_low_to_cold_high | 10 | 0.829 | 0.894 | 64 | 0.894 | -2.70 | 3.54, 3.31 | 1.376 | 60.9 |

In the diagonal from cold and low to hot and high, vctrl would end at 0.610 V, and the tracking steps fine down to 41, where the check reads 0.686 V. At that moved point (125 C, 1.89 V) the DAC reaches 7.31 % down and 6.80 % up against 4.09 % of drift, the shortest reach of the corner in units of D. In percent the reach is shortest at the hot moved points (6.08 to 7.31 %) and longest at the cold ones (8.93 to 9.56 %).

| figure | tt | ff | limit |
|---|---|---|---|
| drift.vctrl_after_min_v | 0.884 | 0.686 | 0.60 at least |
| drift.vctrl_after_max_v | 0.898 | 0.913 | 1.10 at most |
| drift.fine_min, drift.fine_max | 64, 64 | 41, 64 | 0 to 127 |
| drift.fine_reach_down_min | 13.7 | 1.79 | 1.25 at least |
| drift.fine_reach_up_min | 12.4 | 1.66 | 1.25 at least |
| drift.bw_temp_moved_min_mhz | 0.934 | 0.872 | 0.75 at least |
| drift.bw_temp_moved_max_mhz | 1.073 | 1.294 | 1.35 at most |
| drift.pm_moved_min_deg | 59.3 | 60.9 | 55 at least |
| drift.drift_max_pct | 0.70 | 4.09 | |
| drift.pushing_pct_per_100mv | 0.182 | 0.177 | |
| drift.bw_moved_max_mhz (supply and diagonal cases too) | 1.425 | 1.376 | |

Every row of the bench is met at tt and ff. The same commands on the oscillator with the first 0.42 um bypass switches and the 5 uA cascode bias, earlier the same day, gave a reach of 1.64 D down and 1.53 D up at ff (drift +4.43 % in the same diagonal) and met every row too. Before this change the bench read the diagonal from hot and low to cold and high at ff at -4.55 % (with the first switches), against -3.02 % after it, because its reading of the calibration point (125 C, 1.71 V) was disturbed by the ring's forced start (see the note on the drift bench's settled readings).

The ss figures below come from the bench before it held settle high, with four vtune points at each code and readings from the fifth edge, and they have not been rerun with the present bench (`--corner ss`, filter at 1.5 MOhm):

| case | band | vctrl at calibration (V) | vctrl moved (V) | fine | vctrl tracked (V) | drift (%) |
|---|---|---|---|---|---|---|
| cold_to_hot | 3 | 0.727 | 0.711 | 64 | 0.710 | +0.52 |
| hot_to_cold | 3 | 0.709 | 0.727 | 64 | 0.728 | -0.64 |
| low_to_high | 3 | 0.699 | 0.682 | 63 | 0.690 | +0.48 |
| high_to_low | 4 | 0.995 | 1.018 | 70 | 0.995 | -0.75 |
| cold_low_to_hot_high | 3 | 0.752 | 0.710 | 64 | 0.709 | +1.37 |
| hot_low_to_cold_high | 3 | 0.711 | 0.709 | 64 | 0.709 | +0.06 |

In high_to_low at ss the calibration left vctrl at 0.995 V, near the top of the band's window, and the move to 1.71 V took it past the scaled threshold of 0.9975 V, so the tracking stepped up six codes.

None of these runs holds the extracted oscillator, because the drawn oscillator has no settle port yet.
