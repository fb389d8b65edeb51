# Model bench

The model bench measures every block on transistors at one corner, writes the corner's parameter file, and runs the phase-domain model on it. It is one command bench, benches/model.py, with every block in its cell list. Run it with

    make model CORNER=ss

which calls `signoff sim signoff/cuylo.toml model --corner ss`. It works in the bench's folder under build/signoff/cuylo.sim.model/spec/model/CORNER and leaves the parameter file there as params.json. Set CUYLO_PARAMS_COPY to a path to write a second copy, which is how model/params/tt.json is made:

    CUYLO_PARAMS_COPY=model/params/tt.json make model CORNER=tt

## Measurements

Each group of measurements is one ngspice deck, so the kit is loaded once for each group. Every deck takes its devices from $SIGNOFF_HEADER and its blocks from $SIGNOFF_NETLIST, and every block is loaded by the block that follows it in the loop.

| deck | blocks | parameters |
|---|---|---|
| model_tuning | bias, vco, vcobuf, divider input load | vco.bands at vtune 0.50, 0.64, 0.78, 0.92, 1.06 and 1.20 V for every band, fine at 64; vco.fine_scale at fine 0, 32, 64, 96 and 127 (band 8, 0.85 V) once the oscillator has fine ports |
| model_static | bias, cp, lpf, vco | icp and icp_mismatch at 0.85 V, the pump current at 0.50 and 1.20 V, leakage_a with hold, taps, the AC impedance at vctrl and transimpedance to vtune |
| model_vmon | vmon | vmon.low_v and vmon.high_v |
| model_window | bias, window | window_bound_s for the four codes |
| model_divider | divider at N = 8 | divider_delay_s |
| model_settle | bias, lpf | bias_settle_s, force_tau_s |
| model_balance, model_ripple | bias, pfd, cp, window, lpf | pfd_reset_delay_s, the static offset and the pump's current at 50 MHz in lock |

Note the following definitions, because other benches measure similar quantities in other ways:

- The filter values are fitted to the impedance at vctrl and the transimpedance to vtune together, with the oscillator attached to vtune, so C3 includes the oscillator input and the wire loads. A fit that misses either curve by more than 1 % fails the bench.
- A window bound is the shortest one-sided pulse that sets late, found by six bisection steps below a long-pulse estimate.
- force_tau_s is the time the C1 node takes to cover 63 % of a step from the low tap to the high tap. The time to settle within 1 % of that step is printed beside it.
- leakage_a is the largest of the currents into vctrl at 0.50, 0.85 and 1.20 V with hold asserted and the filter's force switches open. A positive value charges vctrl.
- divider_delay_s is the delay from the clock edge that ends a count to the fb edge. It is resolved from its remainders at two clock periods (1.25 and 1.75 ns).
- A drift monitor threshold is the mean of its trip points with vctrl rising and falling at 2 mV/us through C2. If the netlist has no vmon, the thresholds are 0.65 and 1.05 V scaled by VDD, and the bench says so.

## Model figures

The loop figures follow the logic's own calibration on the measured tables. Band search counts each band's middle-tap frequency over 32 reference cycles at N = 8 and keeps a band that counts at least 4 N less half a count, then keeps the nearer of two neighbours as the logic does. Gain trim counts 192 reference cycles at the low and high taps, and the code is the one whose nominal current times the counted gain over N is nearest the nominal product 2 pi 0.64 MHz / 27 kOhm on a log scale. model/trim.py holds both rules.

At 600, 800 and 900 MHz (N = 12, 16 and 18) the loop is then evaluated with the measured pump current of the chosen code at the tuning voltage, the local slope of the tuning table, and the fitted filter. Bandwidth is the -3 dB point of |L/(1+L)| with the detector's half-period delay.

| figure | meaning |
|---|---|
| bw_min_mhz, bw_max_mhz, pm_min_deg | worst of the three frequencies after trim |
| bw_600_mhz to pm_900_deg | each frequency on its own |
| pm_code_up_min_deg | lowest margin with the pump one code above the trim's choice |
| ref_spur_dbc | reference spur in integer mode at 800 MHz |
| spur_offset_ps | static offset of fb that balances mismatch and leakage in that run |
| rj_ps, rj_frac_ps | random jitter estimate at the frequency with the lowest bandwidth, integer and fractional mode (spread off), from benches/noise.py, with each source's share printed as noise_rj_* |
| coldstart_us, relock_us, unlock_flag_us | worst of 600, 800 and 900 MHz, the logic on the loop model (model/scenarios.py) |
| false_unlocks | sum over 600, 800 and 900 MHz, four spread periods at 0.5 % with a nonzero fraction |

The reference spur comes from two runs of the detector and pump at the trimmed code with vctrl held at the 800 MHz tuning voltage and the filter's own leakage attached. The first run sweeps the fb offset over -100, 0 and +100 ps to find the offset at which the net charge a cycle is zero. The second runs eight cycles at that offset. The pump current's component at 50 MHz, through the measured transimpedance to vtune at 50 MHz, gives the ripple A on vtune, and each sideband is 20 log10(Kvco A / (2 fref)). The specification asks for the extracted oscillator's gain. No extracted oscillator exists yet, so the bench uses the schematic's gain at 800 MHz and says so.

Each figure is printed as soon as it is known. A figure that cannot be computed is not printed, so its row reads as not measured. A failed simulation, a missing measurement or a parameter file that model/params.py refuses fails the bench.

## Results

Every figure below comes from the model on block measurements of the schematic with estimated wire loads, on the oscillator with the fine-tune DAC. Each column is one run of `signoff sim signoff/cuylo.toml model --corner X` (tt at 27 C and 1.8 V, ss at 125 C and 1.71 V, ff at -40 C and 1.89 V). The jitter figures are estimates from simulated sensitivities and device noise, and the spur uses the schematic oscillator's gain.

| figure | limit | tt | ss | ff |
|---|---|---|---|---|
| bw_min_mhz | 0.75 at least | 0.830 | 0.998 | 0.888 |
| bw_max_mhz | 1.35 at most | 1.038 | 1.025 | 0.896 |
| pm_min_deg | 55 at least | 65.3 | 64.1 | 65.2 |
| pm_code_up_min_deg | | 63.9 | 61.8 | 65.3 |
| ref_spur_dbc | -30 at most | -108.7 | -99.8 | -94.4 |
| rj_ps | 18 at most | 33.5 (800 MHz) | 28.9 (600 MHz) | 31.4 (900 MHz) |
| rj_frac_ps | 50 at most (stretch) | 34.2 | 30.0 | 32.5 |
| coldstart_us | 30 at most | 22.0 | 20.1 | 20.1 |
| relock_us | 6 at most (3, stretch) | 2.96 | 2.96 | 2.96 |
| unlock_flag_us | 3 at most | 0.26 | 0.26 | 0.26 |
| false_unlocks | 0 | 0 | 0 | 0 |

The jitter row is not met at any corner. The oscillator's header path carries 28 to 33 ps of each estimate (model-jitter-tt.md). The pump code chosen by the trim, the band and the tuning voltage at each frequency are printed by the bench.
