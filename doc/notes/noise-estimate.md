# Random jitter estimate

ngspice has no periodic noise analysis and its devices are silent in transient, so the phase noise and random jitter of Cuylo are estimates built from simulated sensitivities and device noise. Every figure that the noise bench prints, and every figure below, is such an estimate. The bench is `benches/noise.py`, run by signoff as the bench `noise` (signoff/parts/noise.toml), and the calculation it feeds lives in model/noise.py.

## Running the bench

Run one corner while you design:

    signoff sim signoff/cuylo.toml noise --corner tt --schematic --out build/runs/noise_tt

Leave out `--schematic` to simulate the extracted oscillator, which needs an extraction that carries the settle port (`make layout-extract`). On the extracted oscillator at tt the bench took 19.7 minutes of one thread with the machine loaded about 1.1 times over. The loop took 5.3 minutes of that, the four start runs 4.8 minutes, the run without kicks and the two kicked runs 6.0 minutes, the two probe runs of the filtered nodes 2.1 minutes and the rest 1.5 minutes. The bench writes its decks, logs and `spectra.npz` to `spec/noise/CORNER` under the --out folder, and `make plot-noise SPECTRA=...` draws doc/plots/phase_noise.png from that file. `make noise-spectra` runs the bench at tt into build/noise.

The bench prints the figures below, each as `name = number`. The rows of the specification read `noise.rj_ps` (jitter) and `noise.rj_frac_ps` (jitter_fractional), and the project's own row `noise_filters_settled` reads `noise.settle_error_ppm`.

| figure | meaning |
|---|---|
| target_mhz, band, code, vtune_v, icp_ua, bw_mhz, pm_deg | the loop where the estimate is taken |
| reset_delay_ps | the detector's reset delay at that code and tuning voltage |
| carrier_mhz, kvco_mhz_per_v, supply_mhz_per_ua | the ring's frequency, Kvco and its sensitivity to current into vring |
| isf_ground_rms, isf_ground_mean, isf_supply_rms, isf_supply_mean | the normalised function (Gamma) of each kind of kick |
| settle_pfg_offset_uv, settle_vcasf_offset_uv | each filtered node's offset from the far end of its filter resistor |
| settle_pfg_error_ppm, settle_vcasf_error_ppm, settle_error_ppm | the frequency error that those offsets give, and the larger of the two |
| vco_free_100k_dbc ... vco_header_1m_dbc | the free-running oscillator and its parts at 100 kHz and 1 MHz |
| vco_ring_ground_only_1m_dbc, rj_ring_ground_only_ps | the ring with every device on the ground kicks' function, for comparison |
| rj_ring_ps, rj_header_ps, rj_filter_ps, rj_pump_ps, rj_pfd_ps, rj_divider_ps, rj_buffer_ps | each source's share in integer mode |
| rj_oscillator_ps, rj_pump_filter_ps, rj_edges_ps | the shares grouped as in the jitter budget |
| rj_ps, rj_frac_ps | integrated jitter from 10 kHz to 25 MHz in integer and fractional mode (spread off) |

The fractional figures carry the suffix `_frac` and add the MASH 1-1-1's share (`rj_mash_frac_ps`).

## Loop at the corner

The bench first finds the loop that the logic would calibrate at its corner, with the model bench's decks and calibration (benches/model.py), and measures only what that calibration reads. It measures the force taps and the filter's AC response (fitted to R1, C1, C2, R3 and C3) without the pump and leakage points, then every band at the middle tap alone. The band search for 600, 800 and 900 MHz runs on those readings, and each band that it keeps gets its full row at the six tuning voltages of the model bench. The band search and gain trim then run again, reading a band from the spline of its row where it has one and from its middle-tap reading otherwise. Any further band that they keep is measured in turn, in at most three passes, and the bench fails if the calibration still needs a missing row. The pump currents are measured at the trimmed codes only. The bench computes each trimmed loop's closed-loop bandwidth and takes the estimate at the target whose bandwidth is lowest, where the oscillator's noise is least suppressed. Kvco comes from the band's row at that point. One short run of the detector and pump in lock at the trimmed code and tuning voltage gives the reset delay.

## Oscillator

The ring's phase noise comes from its impulse sensitivity function (ISF) and the noise currents into one ring node across the cycle.

1. A short transient finds the period (see the filtered nodes below). A transient without kicks and two with 16 triangular charge kicks of 1 fC (20 ps wide) on an internal ring node (xvco.a2) then run to the same end, 200 time steps a cycle, one kick every nine cycles, each placed one 16th of a cycle later than the one before. In the first kicked run the charge comes from ground. In the second it is taken from the ring supply (vring), because a pfet's noise current flows from vring into the node and lowers vring as it raises the node. The shift of the rising edges of outp - outn, read from five cycles after each kick to the next kick, gives the phase shift per unit charge at that point of the cycle, for each kind of kick.
2. At 16 points spread over one cycle of the run without kicks, the six ring nodes and vring are held by voltage sources at their simulated values, and .op and .noise run with the default solver (KLU breaks .noise). The noise current into the kicked node is split by device into white (total less the flicker part, at 1 GHz) and flicker (at each offset). Devices with a drain or source on vring (the stage pfets) go through the supply kicks' function, and the others (the stage nfets and the band switches) through the ground kicks' function. The noise current into the held vring from every device of the oscillator and bias block outside the ring stages and band banks is the header path's noise, read at four of the points, ten frequencies a decade.
3. White noise gives L(f) = 6 mean(h^2 S_white) / (2 (2 pi f)^2) for each group, where h is the shift per charge and 6 counts the ring nodes. Each device's flicker is one slow source whose level follows the cycle, so it upconverts through the mean of h times its amplitude. The header noise current moves the frequency by the ring's sensitivity to current into vring (K_I), measured with 20 uA into vring in one short transient, and gives L(f) = K_I^2 S_I / (2 f^2).

Every transient and every frozen point runs with settle low, so the filters of the header gate (pfg behind 1.5 MOhm) and the cascode gate (vcasf behind 1 MOhm) are in circuit as in operation. The operating point holds a stopped ring, and once the ring runs the means of pfg and vcasf move away from their sources (pfd and vcas) by a few hundred microvolts to a few millivolts, which the filters would take hundreds of microseconds to take back. The bench therefore runs the short start transient from the operating point, sets each filtered node's initial condition (.ic) to the level that puts its mean on its source's mean, and repeats the start transient from there, up to four times, until both nodes sit within 20 uV of their sources. The run without kicks and the kicked runs start from those levels. It then shows the result in every run: it takes the mean of pfg - pfd and vcasf - vcas over the run without kicks, and converts each offset into a frequency error with a short run that pushes 2 nA into the node (about 3 mV on pfg and 2 mV on vcasf). The row noise_filters_settled holds that error to 1000 ppm (0.1 %). The frozen points are DC solutions, so the filtered nodes sit on their sources there.

## Other sources

| source | how it is obtained | transfer to the output |
|---|---|---|
| ring | ISF and frozen-point noise, above | 1/(1+L) |
| header | supply-path noise current and the ring's current sensitivity | 1/(1+L) |
| filter | .noise of the drawn filter at vtune with the pump output open, through Kvco | 1/(1+L) |
| pump | .noise of the output current with both sides on and vctrl held at the tuning voltage, white part times the on fraction (reset delay / 20 ns) and flicker part times its square, over Kd = Icp / 2 pi | N L/(1+L) |
| PFD, divider | last stage held at mid-supply: white noise charge over half its transition divided by its drive current, for each edge at 50 MHz (the PFD counts two catchers) | N L/(1+L) |
| buffer | the clk_out stage in the same way, one edge a period | none |
| MASH 1-1-1 (fractional mode) | (2 pi)^2 / (12 fref) (2 sin(pi f / fref))^4 at fref = 50 MHz, one oscillator period a step of the ratio | N L/(1+L) |

Each shaped spectrum is integrated from 10 kHz to 25 MHz, and the shares are summed in power. The reference clock's own noise is not included.

## Results

You can read the latest whole run in the table below. It is an estimate on the extracted oscillator with the other blocks as schematics with estimated wire loads, from `signoff sim signoff/cuylo.toml noise --corner tt --out build/runs/speed_tt_ext` on 23 December 2026 (after `make layout-extract`). The oscillator was the redrawn one with the settle port. Note that signoff's summary line calls the run a schematic run because the other blocks are schematics, while the bench reports the extracted oscillator.

| figure | tt, extracted oscillator |
|---|---|
| target where the trimmed loop is narrowest | 800 MHz, band 4, code 1, 0.9712 V |
| trimmed loop (bandwidth, margin) | 0.990 MHz, 62.0 deg |
| reset delay | 313.6 ps |
| ring frequency in the runs | 796.6 MHz |
| Gamma rms and mean, ground kicks | 0.469, 0.263 |
| Gamma rms and mean, supply kicks | 0.493, -0.302 |
| free-running L(100 kHz), L(1 MHz) | -70.1, -98.0 dBc/Hz |
| ring share (with every device on the ground kicks) | 2.14 ps (3.69 ps) |
| header, filter and pump shares | 8.01, 2.86, 1.28 ps |
| PFD, divider and buffer | 0.024, 0.006, 0.008 ps |
| oscillator (budget 12 ps), pump and filter (budget 6 ps) | 8.29, 3.13 ps |
| integer mode, total (rj_ps) | 8.86 ps |
| fractional mode, spread off (rj_frac_ps), MASH share | 10.48 ps, 5.59 ps |
| settle_error_ppm (pfg from pfd, vcasf from vcas) | 106 ppm (-16.0 uV, -9.4 uV) |

The start run needed all four passes, and the last one left pfg 7.5 uV and vcasf 9.6 uV from their sources. The row noise_filters_settled is met at 106 ppm.

### Earlier runs on the schematic

The figures below are estimates on the schematic with estimated wire loads, from runs on 23 December 2026 with the bench at its commit before the repeated start run (one correction pass of the filtered nodes). At tt the bench ran whole under `signoff sim signoff/cuylo.toml noise --corner tt --schematic --out build/runs/noise_tt2` (39 minutes, with the machine loaded about twice over). At ss the same command (`--corner ss --out build/runs/noise_ss`) was stopped after the ground kicks, because it would have passed the 40-minute limit that the bench then had, and the rest of the estimate was run in the same folder from the loop figures that the bench had printed, reusing the finished decks unchanged. The ff corner has not been run.

| figure | tt | ss |
|---|---|---|
| target where the trimmed loop is narrowest | 600 MHz, band 10, code 0, 0.791 V | 600 MHz, band 7, code 1, 0.700 V |
| trimmed loop (bandwidth, margin) | 0.865 MHz, 62.9 deg | 1.033 MHz, 60.5 deg |
| reset delay | 318 ps | 392 ps |
| ring frequency in the runs | 596.7 MHz | 591.5 MHz |
| Gamma rms and mean, ground kicks | 0.415, 0.236 | 0.340, 0.192 |
| Gamma rms and mean, supply kicks | 0.442, -0.279 | 0.348, -0.205 |
| free-running L(100 kHz), L(1 MHz) | -71.2, -100.4 dBc/Hz | -71.6, -98.9 dBc/Hz |
| ring alone, L(1 MHz) | -111.4 dBc/Hz | -108.9 dBc/Hz |
| ring share | 2.42 ps | 3.01 ps |
| ring share with every device on the ground kicks | 4.39 ps | 4.88 ps |
| header share | 9.34 ps | 9.75 ps |
| filter share | 3.25 ps | 3.86 ps |
| pump share | 1.35 ps | 1.70 ps |
| PFD, divider and buffer | 0.02, 0.006, 0.009 ps | 0.03, 0.007, 0.010 ps |
| oscillator (budget 12 ps) | 9.65 ps | 10.20 ps |
| pump and filter (budget 6 ps) | 3.52 ps | 4.22 ps |
| integer mode, total (rj_ps) | 10.27 ps | 11.04 ps |
| fractional mode, spread off (rj_frac_ps), MASH share | 12.27 ps, 6.72 ps | 12.57 ps, 6.01 ps |
| settle_error_ppm (pfg from pfd, vcasf from vcas) | 1802 ppm (+236 uV, -10 uV) | 2110 ppm (+301 uV, +387 uV) |

The supply kicks lower the ring's share by 5.2 dB at tt and 4.2 dB at ss against the former method, which put every ring device on the ground kicks' function. The supply kicks' function is close to the ground kicks' function less a constant of about 2.7 mrad/fC, so it keeps the shape and loses most of the mean that upconverts the pfets' flicker noise. The header path now leads at both corners, and both totals meet the specification's 18 ps.

Both runs missed the project's own row noise_filters_settled. One correction pass moved pfg from 290 uV below pfd to 236 uV above it at tt, because correcting vcasf also moves pfd (the gate of the cascode xpfc). A frequency error of 0.2 % changes the estimate by far less than its own uncertainty, but the row must hold. The bench therefore repeats the short start run up to four times until both nodes sit within 20 uV of their sources. At tt, on the schematic (band 10, 0.791 V), three start runs brought pfg from 285 uV below pfd to 0.8 uV below it, and vcasf from 3.66 mV below vcas to 16 uV below it, which is worth about 6 ppm of frequency. The ring then ran at 597.8 MHz, against 599.0 MHz from the operating point and 596.7 MHz after one pass. That check stopped before the kicked runs. The whole bench has since run with the repeated start run on the extracted oscillator at tt (above), and not yet on the schematic.

## Checks of the method

The kick count and time step were cut from 24 kicks at 300 steps a cycle to 16 kicks at 200, to keep the bench within its time limit. At tt (band 10, 0.791 V, schematic, both runs from the operating point and stopped by the time limit after their kicked transients), the ground kicks' function read 2.150 mrad/fC rms and 1.216 mrad/fC mean with 24 kicks at 300 steps, and 2.155 and 1.220 mrad/fC with 16 kicks at 200 steps. At the 16 phases the two functions differ by at most 2 % of the peak. In every run each kick must settle to within 5 % of the largest shift five cycles after it, or the run fails, and the supply kicks settled to 0.1 % at tt.

On earlier oscillators the function read with kicks of 0.5, 1 and 2 fC agreed within 1.5 % in rms and mean, so 1 fC is well inside the linear range, and 10 fC kicks on vring itself agreed within 5 % with 2 pi K_I, which supports the header path's transfer through the ring's current sensitivity.

The settle bypass, once released, leaves the estimate unchanged. The oscillator was rebuilt without it (tests/cases/noise_vco_without_settle_bypass.patch: the header gate's switch driven by the timer through an inverter as before the settle input, no switch on the cascode gate, the settle port left unconnected). `benches.noise.estimate` then ran on the tt run's header and netlist with that oscillator in place of the present one, at the tt run's loop figures (band 10, 0.791 V, code 0, 6.472 uA, 245.9 MHz/V, N = 12, the fitted filter and 317.8 ps), with the same code as the tt run. It gave 10.269 ps in integer mode and 12.271 ps in fractional mode, against 10.270 and 12.272 ps with the bypass, with the ring (2.422 ps), header (9.339 ps), filter (3.252 ps) and pump (1.345 ps) shares, the ring frequency (596.72 MHz) and the filtered nodes' offsets equal to the last printed digit.

## Reduced loop measurement

The loop that the bench finds from its reduced decks was compared with the one from the model bench's full decks (every band at six tuning voltages, the fine codes, all eight pump codes and the leakage points). The full decks ran on the same header and netlist as the tt run above (extracted oscillator), and the model bench's own calibration was applied to their results. The table gives the reduced method against the full one.

| target | band, code | vtune (V) | Kvco (MHz/V) | bandwidth (MHz) | margin (deg) |
|---|---|---|---|---|---|
| 600 MHz | 7, 1 in both | 0.82811 against 0.82812 | 235.66 in both | 1.0306 in both | 61.76 in both |
| 800 MHz | 4, 1 in both | 0.97124 in both | 303.15 in both | 0.9904 in both | 62.01 in both |
| 900 MHz | 2, 1 in both | 0.74811 against 0.74806 | 350.66 against 350.23 | 1.0214 against 1.0200 | 61.82 against 61.83 |

Both methods take the estimate at 800 MHz, and there the band, code, tuning voltage, Kvco, pump current and bandwidth agree to within 0.001 %. The rest of the estimate is the same code on the same inputs (the lock run for the reset delay uses the same code and tuning voltage), so the jitter figures of the two methods agree far within a percent. The whole estimate was not run a second time with the full decks. The middle-tap readings differ from the full rows' splines at the middle tap by at most 0.046 % (band 0), and a row read in its own deck differs from the same row in the full deck by at most 0.052 % (band 2), because the time step of each point follows the frequency of the point before it. That difference gives the 0.12 % in Kvco at 900 MHz.

## Limits of the estimate

- The six ring nodes are taken as equal, so the kicked node's function and noise stand for all six. outp and outn also drive the buffer and carry a little more capacitance.
- Each device's flicker noise is taken to reach the node with the same sign over the whole cycle, which holds for devices connected to it.
- The white level is read at 1 GHz, near the carrier, where the switch noise that reaches a node through its band capacitor is partly passed.
- The PFD, divider and buffer figures count the last stage of each path only.
