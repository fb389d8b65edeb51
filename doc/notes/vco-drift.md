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

At the calibration point it emulates band search as the sequencer runs it: fine at 64, vtune at the middle tap (0.85 V scaled by VDD / 1.8), a binary search from band 8 on the fb count over 32 reference cycles at N = 8 (the count read low by less than one), then the neighbour check that keeps the band whose count lies nearer 4 N. The target is 800 MHz. It then finds vctrl for the target in that band from four points of its tuning curve. At the moved point it measures the band at fine codes 0, 64 and 127 over four vtune points, and steps fine one code at a time as the drift tracking does, on that surface, until vctrl for the target lies between the monitor's thresholds. The thresholds are 0.65 V and 1.05 V scaled by VDD / 1.8, which the monitor's own bench meets within 0.71 mV at every corner and crossing (see the note on the monitor's thresholds). Two more points at the code reached check vctrl by simulation. A code that would lie outside 0 to 127 is counted on along the DAC's measured slope, so the fine rows show how far the DAC falls short.

The bench prints, for each case, the drift, vctrl before and after the tracking and the code reached, and over the cases the widest drift, the pushing from the two supply cases, and the extremes of vctrl and of the code. Its rows hold vctrl after tracking within 0.60 to 1.10 V and the code within 0 to 127. It takes about 12 minutes a corner on one thread on a lightly loaded machine.

Results at tt (schematic, `signoff sim` with a configuration that includes signoff/cuylo.toml and signoff/parts/drift.toml, `drift --corner tt`):

| case | band | vctrl at calibration (V) | vctrl moved (V) | fine | vctrl tracked (V) | drift (%) |
|---|---|---|---|---|---|---|
| cold_to_hot | 5 | 0.734 | 0.691 | 64 | 0.690 | +1.29 |
| hot_to_cold | 6 | 0.964 | 0.972 | 64 | 0.973 | -0.28 |
| low_to_high | 5 | 0.717 | 0.705 | 64 | 0.704 | +0.42 |
| high_to_low | 6 | 0.949 | 0.966 | 64 | 0.966 | -0.54 |
| cold_low_to_hot_high | 5 | 0.752 | 0.690 | 64 | 0.689 | +1.90 |
| hot_low_to_cold_high | 5 | 0.691 | 0.721 | 64 | 0.721 | -1.00 |

Every moved vctrl already lies between the thresholds at tt, so the tracking does not step. The supply cases give 0.30 % per 100 mV.

Results at ff (same command with `--corner ff`):

| case | band | vctrl at calibration (V) | vctrl moved (V) | fine | vctrl tracked (V) | drift (%) |
|---|---|---|---|---|---|---|
| cold_to_hot | 9 | 0.887 | 0.749 | 64 | 0.747 | +3.78 |
| hot_to_cold | 9 | 0.748 | 0.886 | 64 | 0.888 | -4.68 |
| low_to_high | 8 | 0.710 | 0.703 | 64 | 0.702 | +0.23 |
| high_to_low | 9 | 0.874 | 0.885 | 64 | 0.885 | -0.35 |
| cold_low_to_hot_high | 8 | 0.736 | 0.560 | 35 | 0.679 | +5.18 |
| hot_low_to_cold_high | 9 | 0.731 | 0.876 | 64 | 0.879 | -4.96 |

In the diagonal from cold and low to hot and high, vctrl would end at 0.560 V, and the tracking steps fine down to 35. The check at code 35 reads 0.679 V, 3 mV under the scaled threshold, where the logic would take one more step. The supply cases give 0.19 % per 100 mV.

Results at ss (same command with `--corner ss`, filter at 1.5 MOhm):

| case | band | vctrl at calibration (V) | vctrl moved (V) | fine | vctrl tracked (V) | drift (%) |
|---|---|---|---|---|---|---|
| cold_to_hot | 3 | 0.727 | 0.711 | 64 | 0.710 | +0.52 |
| hot_to_cold | 3 | 0.709 | 0.727 | 64 | 0.728 | -0.64 |
| low_to_high | 3 | 0.699 | 0.682 | 63 | 0.690 | +0.48 |
| high_to_low | 4 | 0.995 | 1.018 | 70 | 0.995 | -0.75 |
| cold_low_to_hot_high | 3 | 0.752 | 0.710 | 64 | 0.709 | +1.37 |
| hot_low_to_cold_high | 3 | 0.711 | 0.709 | 64 | 0.709 | +0.06 |

At ss the supply cases give 0.42 % per 100 mV. In high_to_low the calibration left vctrl at 0.995 V, near the top of the band's window, and the move to 1.71 V took it past the scaled threshold of 0.9975 V, so the tracking stepped up six codes.

Every row of the bench is met at tt, ss and ff.

The tt and ff runs were made with the filter at 60 kOhm and 600 kOhm, and the oscillator bench's runs at 60 kOhm, before the filter reached 1.5 MOhm. The filter carries no DC current. The bench does not print the loop's bandwidth and phase margin at the moved point.
