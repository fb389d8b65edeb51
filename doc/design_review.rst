Design review
=============

The plan was reviewed before any circuit was designed, by reviewers who had only the specification and the plan (R1 to R10). After the first loop landed, its netlists and waveforms were read, further cases were simulated on its blocks, and the changed plan was reviewed again (R11 to R23). Each finding below came with a failing case that was recomputed, and the plan carries its fix. No requirement was eased. The last column names the test or run that covers the finding. Figures marked "sign-off run" come from the whole `signoff run signoff/cuylo.toml` of the continuous integration, at tt, ss and ff; the others name their design run. The oscillator is drawn and extracted, so every bench that holds it simulates its extraction, while the other blocks are schematics with estimated wire loads. Each figure says whether it comes from the extracted oscillator, the schematic or the model on block measurements.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - Loop sized on open-loop crossover (Icp R1 Kvco / N = 2 pi 1 MHz, C1 35 pF, C2 1 pF, C3 0.5 pF): crossover 0.94 MHz but closed-loop -3 dB bandwidth 1.48 MHz with 1.2 dB peaking, above the 1.35 MHz limit.
     - serious
     - Bandwidth is the -3 dB point of the closed loop with the detector's half-period delay. Nominal crossover 0.64 MHz, C1 53 pF, C2 1.5 pF, Icp 6.5 to 26 uA.
     - ``tests/test_linear.py`` reads the old network at 1.48 MHz and a second-order loop with zeta 0.707 at 2.06 fn. The model bench judges bandwidth_min and bandwidth_max at 600, 800 and 900 MHz after the trim's own code: bw_min_mhz 1.080 / 0.954 / 0.928 and bw_max_mhz 1.103 / 1.061 / 0.930 at tt / ss / ff (model on block measurements with the extracted oscillator, sign-off run).
   * - R2
     - Gain-trim count error: 128 cycles at N = 8 on a 16 % band give 26 counts of difference, off by 2 with arbitrary gate phase (7.6 %), so the loop gain spans 1.88:1.
     - serious
     - Every counting gate opens with a divider restart, 192 cycles a tap, Kvco curvature within 6 %, supply cancelled.
     - Logic bench cases ``trim_low_tap_short`` and ``trim_high_tap_short`` (one tap's count just short of a whole count and the other just past, in both orders; the code and a loop gain within 0.77 to 1.30 of nominal are checked). ``tests/test_model_trim.py`` checks the model's copy of the trim with a count off by one at either tap. The divider's realign bench covers the restart. The fb phase at each gate start is not swept on the narrowest band at every corner; the logic bench runs at tt alone.
   * - R3
     - C3 = C2/2 loads the C2 node; at ss with +30 % gain the margin is 54.7 deg.
     - serious
     - C3 at most C2/5 counting the oscillator input and the MIM bottom plate.
     - The model bench prints pm_min_deg after the trim and pm_code_up_min_deg with the pump one code above the trim's choice: pm_min_deg 61.3 / 59.9 / 62.0 and pm_code_up_min_deg 59.2 / 57.1 / 61.6 at tt / ss / ff (model on block measurements with the extracted oscillator, sign-off run). Note that the reworked oscillator's tuning converter adds several hundred femtofarads at vtune, so the loop bench's filter fit reads C3 at 0.70 / 1.12 / 0.67 pF at tt / ss / ff (sign-off run), above C2/5. The margin is therefore measured with that load rather than held by the sizing rule, and C3's drawn share wants resizing when the filter is next revised.
   * - R4
     - -92 dBc/Hz at 1 MHz gives 14 ps of oscillator jitter through the lowest legal loop, over 20 ps with a 1 MHz flicker corner.
     - serious
     - The oscillator's own jitter through a 0.75 MHz loop is 12 ps or less with flicker included.
     - The model bench's jitter estimate (benches/noise.py called from benches/model.py) prints rj_ps with each source's share at the frequency of lowest bandwidth: rj_ps 8.48 / 10.14 / 8.41 at tt / ss / ff, of which the oscillator 8.03 / 9.52 / 8.09 (its header path 7.24 / 8.54 / 7.19, the ring 3.48 / 4.20 / 3.69) and the pump and filter 2.72 / 3.50 / 2.33 (estimate on the extracted oscillator, sign-off run). ``tests/test_noise.py`` holds the known answers of the integration, the impulse-sensitivity step and the loop shaping.
   * - R5
     - fb 7 ns ahead at exactly 50 MHz with a 5 ns bound: late rises and clears between two fb samples, so lock is asserted with a 7 ns error.
     - serious
     - late is set-only and stays set until late_clr.
     - Window bench: pulses of 1.1 times each code's measured bound in both signs must set late (row window_missed). Logic bench case ``pinned_fast``: the oscillator pinned 0.3 % fast as the loop closes, and lock must never rise.
   * - R6
     - A bound timed by the constant-gm current spreads 2.4 to 9.7 ns over the crossings.
     - serious
     - V/R current into a MIM capacitor against a VDD fraction, so the bound goes as R C.
     - Window bench rows window_bound_default_min and _max at tt, ss and ff, and the window bench at the four crossings in doc/notes/crossings.md (design runs, every row met). false_unlock is judged by the model bench at 600, 800 and 900 MHz with the default bound.
   * - R7
     - Binary band search keeps a band whose tuning voltage for the target is 0.41 V.
     - serious
     - One more gate counts the neighbouring band and the nearer band is kept.
     - Logic bench case ``band_boundaries``: targets 0.5 % each side of every band boundary inside 600 to 900 MHz, spread off and at 0.5 %, with the chosen band reaching the target and the spread trough within 0.55 to 1.15 V. It runs on the tt tables only; the ss and ff tables are not swept by the logic bench. ``tests/test_model_trim.py`` checks the neighbour rule of the model's copy.
   * - R8
     - Spread subtracted from the fraction alone wraps at N = 16.04.
     - serious
     - The spread is subtracted from the whole divide word.
     - Logic bench cases ``spread_16p04`` and ``spread_17p000`` over four spread periods (no lock drop, a divide ratio that follows the triangle with no step). On a copy with the deliberate test bug tests/cases/rtl_spread_on_fraction.patch, the bench read 8 lock drops and a step of 0.985 (design run recorded in doc/notes/logic-bench-guide.md).
   * - R9
     - Extraction only slows a ring, so the low-side margin protected nothing and the top band had only 960/900.
     - minor
     - The oscillator is drawn and extracted, and the range rows are judged on the extraction. The measured extraction ratio (doc/notes/vco-layout.md) replaces the assumed 0.85.
     - Oscillator bench at ss, fastest band at 1.20 V, run by `signoff sim signoff/cuylo_vco.toml vco --corner ss` with and without --schematic on 22 December: 2015 MHz on the schematic without wire loads, 1135 MHz on the extraction (ratio 0.56 in that band). The sign-off run holds the extracted figure to vco_fast_band_reach (at least 1060 MHz) and range_high (at least 900 MHz).
   * - R10
     - The pump drains vctrl for 8 or 9 fb cycles before hold, and there was no divider restart port.
     - minor
     - hold after 3 fb cycles without a reference edge, lol after 8, and a realign port on the divider.
     - Logic bench case ``reference_lost`` (20 us without reference: lol within 3 us, hold in the gap, codes kept, relock within 6 us). The model bench's relock_us and unlock_flag_us: relock_us 2.96 and unlock_flag_us 0.28 at tt, ss and ff (model with the logic, sign-off run). The gap at 600 and 625 MHz at pump codes 0 and 7 with the 4.0 ns bound is not run as a case of its own.
   * - R11
     - Band and vtune set for 800 MHz at 27 C and 1.8 V, then held, give 739 / 800 / 842 MHz at -40 / 27 / 125 C on the first oscillator. Calibrated at one end of the temperature range, the loop needs a tuning voltage outside the control window at the other end.
     - serious
     - Drift D of 10 % or less at fixed vtune, a 7-bit fine-tune DAC, the vmon comparators and drift tracking while locked.
     - Drift bench rows drift_vctrl_low, drift_vctrl_high, drift_fine_low and drift_fine_high (six cases calibrated at one end of temperature or supply and moved to the other, every process): vctrl after tracking 0.681 to 0.936 V at tt, 0.744 to 0.814 V at ss and 0.649 to 0.980 V at ff, with fine between 31 and 64 (schematic blocks with the extracted oscillator, sign-off run). Oscillator bench row vco_drift. Logic bench cases ``drift_slower`` and ``drift_faster`` (the oscillator moved by 10 % over 2 ms with spread on; lock never drops and fine follows).
   * - R12
     - The fixed share of the ring current was 0.6 VDD over a resistor, so the first oscillator moved 8 to 9 % per 100 mV at fixed vtune (about 720 MHz/V against a Kvco of 246 MHz/V).
     - serious
     - The fixed share does not follow VDD and the ring supply is fed from a cascoded source, 1 % or less per 100 mV.
     - Oscillator bench row vco_pushing: 0.63 / 0.89 / 0.41 % per 100 mV at tt / ss / ff (extracted oscillator, sign-off run).
   * - R13
     - Model agreement divided by the step: over a 4 us run whose error decays within 0.25 us, a model with twice the loop gain scores 7 % and an instant settle 18 %, both under 20 %.
     - serious
     - The RMS difference is divided by the RMS of the transistor trajectory over the same edges, the worse of the settling run and the transistor run.
     - ``tests/test_agreement.py``: the true loop reads 0, twice the loop gain 47 % and fails, half the gain fails, an instant settle reads 100 %. The loop bench prints model_error_pct: 9.2 / 11.4 / 13.7 % at tt / ss / ff (schematic blocks with the extracted oscillator, sign-off run).
   * - R14
     - Reset released with N = 16, band search run, then N = 12 written: the band still suits 800 MHz, vctrl runs to its limit and the loop never locks.
     - serious
     - A start bit. Writes to the divide word and spread depth are staged until start, which reruns band search and gain trim.
     - Logic bench cases ``staged_divide`` (N = 12 written without start changes no code, lock or frequency) and ``restart_locked`` (locked at 600 MHz, N = 18 and start, relock at 900 MHz).
   * - R15
     - Closing from the middle tap leaves up to 0.20 V (6 % of frequency) to pull in; at ss the loop slipped cycles for 2 us and was still 0.3 ns off after 8 us.
     - serious
     - The loop closes from the tap nearest the tuning voltage that the trim's two counts predict.
     - Logic bench cases ``coldstart_600``, ``_800``, ``_900`` and ``band_boundaries`` (cold start within 30 us for 23 targets, pull-in timed). The model bench's coldstart_us at every corner: coldstart_us 21.4 / 22.0 / 22.0 at tt / ss / ff (model with the logic, sign-off run).
   * - R16
     - The transistor run started 358 ps off at tt, outside the lock bound, and the settling run's offset still moved 0.6 ps a cycle at its end.
     - minor
     - The transistor run starts in lock, and the settling run lasts until its offset moves by less than 10 ps over the last microsecond.
     - Loop bench rows loop_start_in_lock (offset before the step within 300 ps) and loop_settled (drift over the last microsecond within 10 ps), and the bench refuses a run that misses either: offset before the step 25.8 / 26.3 / 34.6 ps and drift over the last microsecond -9.6 / -8.9 / -0.5 ps at tt / ss / ff (schematic blocks with the extracted oscillator, sign-off run).
   * - R17
     - ``make setup loop CORNER=tt`` printed locked = 1 and then a make error, because model_agreement had no figure.
     - minor
     - The loop bench prints a figure for every row it carries.
     - The sign-off run holds the loop bench to every row it carries, and a row with no figure fails it. ``make setup loop CORNER=tt`` was run once on a clean clone before this table was written and exited 0. CI does not run the README's first command itself, because the sign-off run already runs the same bench at tt.
   * - R18
     - Start written while locked: n, the force tap and the band move while lock is still high, and lock falls only after two failing windows.
     - serious
     - Start clears lock and its timers before any code changes; a commanded rerun does not set lol.
     - Logic bench case ``restart_locked``: lock is low when the first code moves, and lol stays low.
   * - R19
     - Calibrated at one end of the range with D = 16 %, the oscillator drifts one way to the other end, while a centred fine range of 1.25 D gives only 10 % that way; vctrl ends at 1.25 V.
     - serious
     - Fine reaches 1.25 D on each side of its middle code, D is bounded at 10 %, and the budget uses a search offset of 5.9 %.
     - Oscillator bench rows vco_fine_reach_down and vco_fine_reach_up (reach over D, at least 1.25) and vco_drift: reach down 4.15 / 3.00 / 1.64 and up 3.81 / 2.73 / 1.51 times D, with D (vco_drift) 2.14 / 3.01 / 5.18 % at tt / ss / ff (extracted oscillator, sign-off run). The drift bench from both ends at every process.
   * - R20
     - A ring current from the constant-gm bias goes as 1/(mu R^2), 2.2:1 over temperature, so the drift would grow to 50 to 60 %.
     - serious
     - The fixed share comes from a reference whose temperature coefficient offsets the ring's own.
     - Oscillator bench row vco_drift at every process (see R11). The reference is a gate-source voltage across a resistor, described in doc/notes/vco-design.md.
   * - R21
     - Icp follows VDD and Kvco does not: trimmed at 1.71 V and run at 1.89 V, the bandwidth is about 1.39 MHz; trimmed at 1.89 V and run at 1.71 V, about 0.72 MHz.
     - serious, partly accepted
     - The rows hold for a supply within 5 % of the trim supply. A supply-independent pump needs a bandgap that the plan does not have, so software sets start again after a larger supply move or a large temperature change.
     - The drift bench measures the pump current of every code and the filter's impedances at each calibration and moved point, keeps the code that the gain trim picks at the calibration point, and prints the bandwidth and phase margin of the linear model at N = 16 at both points for all six cases. Rows drift_bw_temperature_low and drift_bw_temperature_high judge the two temperature cases against the bandwidth limits, and drift_pm_moved judges the margin in all six; the four cases with a 10 % supply move are printed and not judged, as the fix accepts: the two temperature cases give 0.879 to 1.331 MHz at tt, 0.954 to 1.026 MHz at ss and 0.900 to 1.283 MHz at ff, the margin is at least 59.1 / 57.7 / 58.7 deg at tt / ss / ff over all six cases, and the supply and diagonal cases reach 1.414 / 1.353 / 1.708 MHz (model on schematic measurements with the extracted oscillator, sign-off run). ``tests/test_drift.py`` holds the known answers of the pump reader, the slope, the trimmed code and the summary.
   * - R22
     - A transistor phase error settling at 100 ps against a model settling at 0 scores about 30 % on the raw difference.
     - serious
     - Each trajectory has its own settled level removed before the difference is taken; the static offset is judged by spe_ps.
     - ``tests/test_agreement.py``: an exact trajectory with a static offset added reads near 0.
   * - R23
     - About -91 dBc/Hz at 1 MHz from 800 MHz on the first oscillator (14 ps through a 0.75 MHz loop against 12 ps), almost all from the header mirror's diode (multiplied 14 times) and the unfiltered resistors setting the fixed current.
     - serious
     - The ring current's reference and the header mirror's gate are filtered well below the loop bandwidth.
     - The model bench's jitter estimate prints each source's share, the oscillator's header path among them: rj_ps 8.48 / 10.14 / 8.41 at tt / ss / ff, of which the oscillator 8.03 / 9.52 / 8.09 (its header path 7.24 / 8.54 / 7.19, the ring 3.48 / 4.20 / 3.69) and the pump and filter 2.72 / 3.50 / 2.33 (estimate on the extracted oscillator, sign-off run). A first rework with a 60 kOhm header filter read 35.6 ps at tt; the 1.5 MOhm filter brought the oscillator's own share to 9.8 ps at tt and 10.5 ps at ss in design runs of benches/noise.py (doc/notes/vco-header-noise.md).
