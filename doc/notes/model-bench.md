# Model bench

The model bench measures every block on transistors at one corner, writes the corner's parameter file, and runs the phase-domain model and the logic's lock sequences on it. It is one command bench, benches/model.py, with every block in its cell list. Run it with

    make model CORNER=ss

which calls `signoff sim signoff/cuylo.toml model --corner ss`. Until the redrawn oscillator with the settle port is extracted, add `--schematic`. The bench works in its folder under the signoff output and leaves the parameter file there as params.json. Set CUYLO_PARAMS_COPY to a path to write a second copy, which is how model/params/tt.json is made:

    CUYLO_PARAMS_COPY=model/params/tt.json make model CORNER=tt

The random jitter estimate is not part of this bench. benches/noise.py is a command bench of its own and imports this bench's measuring functions.

## Measurements

Each group of measurements is one ngspice deck, so the kit is loaded once for each group. Every deck takes its devices from $SIGNOFF_HEADER and its blocks from $SIGNOFF_NETLIST, and every block is loaded by the block that follows it in the loop.

| deck | blocks | parameters |
|---|---|---|
| model_tuning | bias, vco, vcobuf, divider input load | vco.bands at vtune 0.50, 0.64, 0.78, 0.92, 1.06 and 1.20 V for every band, fine at 64; vco.fine_scale at fine 0, 32, 64, 96 and 127 (band 8, 0.85 V) |
| model_static | bias, cp, lpf | icp and icp_mismatch at 0.85 V, the pump current at 0.50 and 1.20 V, leakage_a with hold, taps |
| model_filter | bias, cp, lpf, vco | the AC impedance at vctrl and transimpedance to vtune, with the oscillator's input on vtune |
| model_vmon | vmon | vmon.low_v and vmon.high_v |
| model_window | bias, window | window_bound_s for the four codes |
| model_divider | divider at N = 8 | divider_delay_s |
| model_settle | bias, lpf | bias_settle_s, force_tau_s |
| startup_en, startup_fine | bias, vco | oscillator_start_s, oscillator_fine_settle_s, oscillator_release_step, from benches/startup.py |
| model_balance, model_ripple | bias, pfd, cp, window, lpf | pfd_reset_delay_s, the static offset and the pump's current at 50 MHz in lock |

Note the following definitions, because other benches measure similar quantities in other ways:

- Every oscillator frequency is read with settle held high, so the header gate and the cascode gate are tied to their sources through the bypass switches. Each reading is four periods from the tenth rising edge of clk_out (doc/notes/model-tuning-settle.md).
- The filter values are fitted to the impedance at vctrl and the transimpedance to vtune together, with the oscillator attached to vtune, so C3 includes the oscillator's input and the wire loads. A fit that misses either curve by more than 1 % fails the bench. The fitted C3 is printed as c3_pf.
- The start-up figures come from the start-up runs of benches/startup.py, which the model bench makes at its corner and whose figures it prints for the start-up rows. oscillator_start_s is the time from en rising until the frequency stays within 0.5 % of its settled value with settle held. oscillator_fine_settle_s is the same time after settle rises together with a fine step from 127 to 64. oscillator_release_step is the signed frequency step, as a fraction, when settle falls. model/events.py reads all three.
- A window bound is the shortest one-sided pulse that sets late, found by five bisection steps below a long-pulse estimate.
- force_tau_s is the time the C1 node takes to cover 63 % of a step from the low tap to the high tap.
- leakage_a is the largest of the currents into vctrl at 0.50, 0.85 and 1.20 V with hold asserted and the filter's force switches open. A positive value charges vctrl.
- divider_delay_s is the delay from the clock edge that ends a count to the fb edge, resolved from its remainders at two clock periods (1.25 and 1.75 ns).

## Model figures

The loop figures follow the logic's own calibration on the measured tables (model/trim.py). At 600, 800 and 900 MHz (N = 12, 16 and 18) the loop is evaluated with the measured pump current of the chosen code at the tuning voltage, the local slope of the tuning table, and the fitted filter. Bandwidth is the -3 dB point of |L/(1+L)| with the detector's half-period delay.

| figure | meaning |
|---|---|
| bw_min_mhz, bw_max_mhz, pm_min_deg | worst of the three frequencies after trim |
| pm_top_trim_min_deg | lowest margin of the three with the pump current at 1.23 of the trimmed code's, the top of the trim budget |
| bw_600_mhz to pm_top_trim_900_deg | each frequency on its own |
| pm_code_up_min_deg | lowest margin with the pump one code above the trim's choice |
| c3_pf | fitted C3, the MIM capacitor with the oscillator's vtune input and wiring |
| ref_spur_dbc | reference spur in integer mode at 800 MHz |
| spur_offset_ps | static offset of fb that balances mismatch and leakage in that run |
| coldstart_us | worst of 600, 800 and 900 MHz, the logic on the loop model (model/scenarios.py) |
| relock_us, unlock_flag_us | worst of nine runs: 600, 800 and 900 MHz, each with the 20 us gap at three places in the spread period, spread on |
| false_unlocks | sum over 600, 800 and 900 MHz, four spread periods at 0.5 % with a nonzero fraction |

Relock runs with 0.5 % spread and N = target / 50 MHz + 0.04 (0.04 below where that would pass 18). Spread starts at lock, so the gap starts 2.0, 7.2, 12.4, 17.6, 22.8 and 28.0 us after the lock flag to cover the 32 kHz period (doc/notes/model-relock-spread.md). Each run's relock time and gap position are printed.

The reference spur comes from two runs of the detector and pump at the trimmed code with vctrl held at the 800 MHz tuning voltage. The first run sweeps the fb offset over -100, 0 and +100 ps to find the offset at which the net charge a cycle is zero. The second runs six cycles at that offset. The pump current's component at 50 MHz, through the measured transimpedance to vtune, gives the ripple A on vtune, and each sideband is 20 log10(Kvco A / (2 fref)).

Each figure is printed as soon as it is known. A figure that cannot be computed is not printed, so its row reads as not measured. A failed simulation, a missing measurement, a missing benches/startup.py or a parameter file that model/params.py refuses fails the bench.

## Results

The figures below come from the model on block measurements of the schematic with estimated wire loads, with the schematic oscillator (`--schematic`), on 23 December 2026. Each column is one run of `signoff sim signoff/cuylo.toml model --schematic --corner X --out build/runs/model2_X` (tt at 27 C and 1.8 V, ss at 125 C and 1.71 V). Both runs were stopped when they reached the start-up runs, because those could not finish inside the bench's 40-minute limit on the loaded machine (doc/notes/model-bench-time.md). The figures after that point were not measured at either corner, and ff was not run.

| figure | limit | tt | ss |
|---|---|---|---|
| bw_min_mhz | 0.75 at least | 1.037 | 0.986 |
| bw_max_mhz | 1.35 at most | 1.069 | 0.990 |
| pm_min_deg | 55 at least | 61.8 | 60.9 |
| pm_top_trim_min_deg | 55 at least | 59.7 (600 MHz) | 58.2 (600 MHz) |
| pm_code_up_min_deg | | 59.8 | 58.3 |
| c3_pf | | 0.689 | 0.722 |
| ref_spur_dbc | -30 at most, at ss | -102.9 | -99.8 |

At both corners the trim picks code 1 at all three frequencies. The margin at the top of the trim budget is lowest at 600 MHz and lies 1.7 to 2.7 deg below the trimmed margin.

Relock with spread was run on the logic with the loop model on the test parameters tests/cases/model_params.json (a typical-corner table typed in for the logic bench, not a measurement), with model/scenarios.py's relock_spread case at the six gap positions of its first version (`scenarios.run(..., "relock_spread", ...)` from a Python script, Icarus, 23 December 2026):

| gap after lock (us) | 600 MHz relock (us) | 800 MHz relock (us) | 900 MHz relock (us) |
|---|---|---|---|
| 2.0 | 3.58 | 3.60 | 3.60 |
| 7.2 | 2.96 | 2.96 | 2.94 |
| 12.4 | 3.58 | 3.60 | 3.60 |
| 17.6 | 3.60 | 2.94 | 2.94 |
| 22.8 | 2.94 | 2.94 | 2.96 |
| 28.0 | 2.94 | 2.94 | 2.94 |

The worst relock is 3.60 us, which meets the 6 us limit and misses the 3 us stretch limit, and the worst unlock flag is 0.30 us. Cold start, false unlocks, relock and unlock flag were not measured on either corner's own parameters, because the bench did not reach its lock sequences.
