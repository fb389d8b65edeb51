Design review
=============

The plan was reviewed before any circuit was designed, by reviewers who had only the specification and the plan (R1 to R10). After the first loop landed, its netlists and waveforms were read, further cases were simulated on its blocks, and the changed plan was reviewed again (R11 to R23). A third review read what had landed with the oscillator drawn and ran held-out cases on the logic closed around the model, on the extracted oscillator and on the detector and pump (R24 to R32), and the plan's later changes were read once more (R33 to R37). A fourth review reran the landing from a clean clone, read its start-up path and simulated its blocks at PVT points that no bench visits (R38 to R45), and its plan changes were read again (R46 to R49). Each finding below came with a failing case that was recomputed, and the plan carries its fix. No requirement was eased. The last column names the test or run that covers the finding. Figures marked "sign-off run" come from the whole `signoff run signoff/cuylo.toml` of the continuous integration, at tt, ss and ff; the others name their design run. The oscillator is drawn and extracted, so every bench that holds it simulates its extraction, while the other blocks are schematics with estimated wire loads. Each figure says whether it comes from the extracted oscillator, the schematic or the model on block measurements.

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
     - The noise bench (benches/noise.py, its own command bench) prints rj_ps with each source's share at the trimmed target of lowest bandwidth, with each pfet's sensitivity taken from kicks between the ring supply and its node: rj_ps 8.86 ps at tt (800 MHz, bandwidth 0.99 MHz), of which the ring 2.14, the header path 8.01, the filter 2.86 and the pump 1.28 ps (estimate on the extracted oscillator, design run `signoff sim signoff/cuylo.toml noise --corner tt` on 23 December); the sign-off run's figures at tt, ss and ff are in its spec/values.csv. ``tests/test_noise.py`` holds the known answers of the integration, the impulse-sensitivity step and the loop shaping.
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
     - The noise bench prints each source's share, the oscillator's header path among them: 8.01 ps of 8.86 ps at tt on the extracted oscillator (design run of 23 December, see R4). A first rework with a 60 kOhm header filter read 35.6 ps at tt; the 1.5 MOhm filter brought the oscillator's own share under its 12 ps budget (doc/notes/vco-header-noise.md, doc/notes/noise-oscillator-header.md).
   * - R24
     - en rises at cold start with the cascode gate vcasf behind 1 MOhm, unbypassed and at VDD, so every header cascode is off: the first output edge comes 7.6 us after en and the ring is under 100 MHz at 12 us (tt, schematic), while band search starts 2 us after en. The model took the oscillator as ready after the bias block's settling.
     - serious
     - Every filtered node of the oscillator (the header gate and the cascode gate) is bypassed while en has been high for less than the bypass time and while settle is high. The bypass switches are 2 / 0.15 um and the cascode bias runs at 40 uA, so vcasf is pulled down in time. The sequencer waits 2.0 us before band search, and the model takes the start-up from the startup bench.
     - The model bench's start-up rows startup_en (1.6 us at most, every corner) and startup_release. Design runs of the schematic oscillator with the bias block (doc/notes/vco-start-up-bypass.md): within 0.5 % 0.76 / 0.83 / 0.61 us after en at tt / ss / ff. The model bench carries the measured start-up into cold_start (oscillator_start_s in the parameters). Logic-bench case ``settle_every_start``.
   * - R25
     - Locked with fine at 127, start sets fine to 64 and the fixed share settles through the 1.5 MOhm filter with a 35 us time constant, so band search and the trim calibrate a moving oscillator. The model applied the code at once.
     - serious
     - settle is raised at every start, with fine set to 64, and held until band search begins; the model takes the fine step's settling from its own start-up runs.
     - The model bench's start-up row startup_fine (1.6 us at most, every corner). Design runs (doc/notes/vco-start-up-bypass.md): 0.20 / 0.22 / 0.17 us at tt / ss / ff. Logic-bench case ``restart_after_track_limit`` (fine at 127, restart, must lock).
   * - R26
     - One late pulse in the last cycles of a window is counted in that window and the next, so two windows fail, lock drops and lol is set.
     - serious
     - The synchronised flag's rising edge marks one window; late_clr is held only while the synchronised flag is high.
     - Not built yet, listed in signoff/pending (logic_repairs).
   * - R27
     - DIV_INT 12 with 0.5 % spread locks at 597 to 599 MHz, and DIV_INT 18 with DIV_FRAC 0xFFFF near 950 MHz, because each register is checked alone.
     - serious
     - Start judges the staged divide word whole and is refused otherwise, with nothing applied.
     - Not built yet, listed in signoff/pending (logic_repairs).
   * - R28
     - Oscillator readings taken a few cycles after the simulation starts carry the start-up charge of the filtered gates: 0.2 to 1 % low in the oscillator bench, about 5 % high in the model's table at ss. The fine reach was judged at 27 C and 1.8 V only.
     - serious
     - Every bench that reads the oscillator's frequency holds settle high from the operating point, where the bypassed gates already sit at their sources because the filter resistors carry no DC current, and reads there. The drift and loop benches also read each filtered gate's offset from its source and repeat or refuse a reading worth more than 0.2 % (drift) or 0.1 % (loop) of frequency. The fine reach is judged at the moved point of each drift case.
     - The model bench's start-up row startup_release_nodes at tt (the filtered gates stay within the voltage worth 0.1 % of frequency for 2 us after settle falls). Drift bench rows drift_fine_reach_down and drift_fine_reach_up (1.25 D at least, at the moved point): 1.79 / 1.66 D at ff on the schematic (`signoff sim signoff/cuylo.toml drift --corner ff --schematic`, design run).
   * - R29
     - The settling run's behavioural oscillator loaded vtune with 31 fF, while the transistor oscillator's vtune node measures 0.7 to 0.75 pF, so the settling run simulated another filter.
     - serious
     - The loop bench measures the oscillator's vtune admittance at the corner (AC, 100 kHz to 10 MHz, fitted as a capacitance) and loads the behavioural oscillator with it.
     - Loop bench figures vtune_cap_ff and model_error_pct at tt, ss and ff. Design run at tt on the schematic: 419 fF of converter input, model_error_pct 10.8 (doc/notes/loop-vtune-admittance.md).
   * - R30
     - The driver's write to 0x40 lands in CTRL and to 0x100 is a start, both returning success; two starts 40 ns apart shortened the bias wait to 1.36 us.
     - serious
     - A second start restarts the whole wait (built). The driver refuses addresses outside the register map (not built yet).
     - Logic-bench case ``two_starts``: band search 2.06 us after the second start. The driver's refusal is listed in signoff/pending (logic_repairs).
   * - R31
     - The converter's input puts C3 at 0.69 to 0.75 pF against the C2/5 planned, and the margin falls by about 4.5 deg; with the pump one code up at ss it is 57.1 deg.
     - serious, partly accepted
     - The margin is judged with the measured C3 at the top of the trim budget (1.23 of nominal) at every corner; circuits/lpf.spice states the measured load.
     - Model bench row phase_margin_top_trim (55 deg at least): 59.7 / 58.2 deg at tt / ss on the schematic oscillator (design runs, doc/notes/model-bench.md).
   * - R32
     - A 20 us reference gap 12 us after lock with 0.5 % spread relocks in 3.60 us; the model bench measured relock with spread off.
     - serious
     - relock is the worst over three gap positions, a third of the spread period apart, spread on at 0.5 % with a nonzero fraction, at 600, 800 and 900 MHz.
     - Model bench rows relock and relock_fast (stretch). On the test parameters the worst is 3.60 us, so the 3 us stretch row is missed and printed (doc/notes/model-relock-spread.md).
   * - R33
     - A shaped spread profile's steeper ends at the lowest loop gain raise the phase at the detector to about 3.78 ns against a 3.7 ns bound.
     - moderate
     - The shaped profile selects the 7.5 ns code where the default bound is short, and false_unlock is run with it at gain 0.81.
     - Not built yet: the shaped profile is later work beyond the specification.
   * - R34
     - No profile of the same depth lies more than about 2 dB below the triangle's peak in a 120 kHz filter.
     - moderate
     - The spread-peak figure states its filter and frequency and prints the floor beside it; the shaped profile must lie 0.5 dB below the triangle.
     - Not built yet: the shaped profile is later work beyond the specification.
   * - R35
     - Five filter time constants are 175 to 330 us of ring transient, hours for one reading.
     - serious
     - Settled is judged by the filtered nodes' voltages, not by a long run.
     - The model bench's start-up row startup_release_nodes at tt, the drift bench's gate-offset check on every reading, and the loop bench's reading check (see R28).
   * - R36
     - A refused start clears lock, raises settle and sets fine to 64 under a running loop, because the range verdict is computed after start.
     - serious
     - The verdict is a bit recomputed on every staged write, and a refused start touches nothing.
     - Not built yet, listed in signoff/pending (logic_repairs).
   * - R37
     - The schematic's reset delay reads 253 to 395 ps against a locked 250 to 400 ps, and a drawn reset net adds about 5 fF.
     - moderate
     - The drawn detector's locked row judges its dead-zone gain; the delay stays a row of the project's own, recentred on a first extraction.
     - Not built yet: the detector is not drawn, listed in signoff/pending (drawn_blocks). The schematic's rows pfd_reset_delay_min and _max and the crossing rows still judge the delay.
   * - R38
     - The model's tuning table reads each point four periods from the tenth edge after the stopped ring's operating point, settle high: at band 8, 0.85 V, fine 64 it gives 557.9 / 456.9 MHz at tt / ss against 554.08 / 453.82 MHz from its own start-up runs (0.7 % high).
     - serious
     - Each band's readings start from the running levels or after five bypassed time constants, and each gate is judged by its own measured sensitivity.
     - Not built yet, listed in signoff/pending (settled_start_up).
   * - R39
     - The start-up run drops settle 1.6 us after en and needs 0.4 us of settled cycles, so any start-up above 1.1 us is undecided, and the runs exist only at tt, ss and ff; a run at ss, -40 C, 1.89 V gave 1.276 us and a release step of -0.101 %.
     - serious
     - settle falls at the sequencer's wait in the run, the start-up runs also at the crossings and at ss, -40 C, 1.71 V, and the wait is sized from their worst plus 25 %.
     - Not built yet, listed in signoff/pending (settled_start_up).
   * - R40
     - At ss, -40 C, 1.71 V the pfet bypass switches have their gates at ground and their sources near the slow, cold threshold (about 132 and 31 kOhm), and the oscillator is still 2.4 % low when band search starts.
     - serious
     - Bypass switches that conduct at every PVT point, checked at ss, -40 C, 1.71 V (see R46).
     - Not built yet, listed in signoff/pending (settled_start_up).
   * - R41
     - With en and settle low the ring runs on header leakage and clk_out and clk_div swing rail to rail at 616 / 482 / 832 MHz at tt / ss / ff; the buffer alone with quiet inputs oscillates at 462 to 804 MHz.
     - serious
     - en gates the buffer, which is checked with quiet inputs at every corner, and the ring's leakage oscillation is stopped with en low.
     - Not built yet, listed in signoff/pending (quiet_when_disabled).
   * - R42
     - The pump bench feeds ib_cp from an ideal 10 uA; fed by the bias block at ss with res and cap low, 125 C, 1.71 V the static phase error at code 0 and 1.20 V reads 218.5 ps against 150 ps.
     - serious
     - The dump buffer runs from a current that follows icp_ref, and the pump bench takes its currents from the bias block at every corner and sample.
     - Not built yet, listed in signoff/pending (crossings, doc/notes/pump-bias-crossings.md).
   * - R43
     - A tuning step kicks vcasf by 16 mV through the cascode's gate capacitance, so the gain over a 3.84 us count is about 2 % off the settled table's, and the model takes one time constant for both filters.
     - moderate, partly accepted
     - The trim keeps counting with settle low; the model carries the measured doublet and each filter's own time constant.
     - Not built yet, listed in signoff/pending (settled_start_up).
   * - R44
     - An off band capacitor's bottom plate floats on the open switch's junction, and cold readings crept 0.15 % in 400 ns at tt, -40 C, band 4.
     - moderate
     - An off switch's bottom plate is held at a voltage that keeps its junction reverse-biased and the switch inside its rating.
     - Not built yet, listed in signoff/pending (crossings and settled_start_up).
   * - R45
     - About 24,000 s of processor time a CI run, with readings that no row uses: cuylo_vco reran the whole oscillator deck for three rows, each circuit fault reran its bench at three corners, the crossing runs read all 158 points for one row, and several runs equalled a corner's byte for byte.
     - moderate, open
     - Each bench reads what its rows need, and each circuit fault aims at a twin of its row at tt alone (drift_bw_temperature_low_typical, window_bound_default_min_typical).
     - ``.ci/run`` prints the processor time of each sign-off run and of the tests. CI on a clean clone of 9aab5c4 (24 December 2026): green in 2613 s with 21,232 s of processor time (whole design 20,265 s, drawn oscillator 397 s against about 2,500 s, tests 541 s), faults check 104 s against 415 to 493 s. A second CI on a clean clone of 3b1d8eb, with the same code: 2396 s and 19,480 s. The run time is within 40 minutes by 4 s in one run of two, the processor time is over 16,000 s in both, and the fix is open (doc/notes/ci-time-cuts.md).
   * - R46
     - A transmission gate's nfet adds little at ss, -40 C, 1.71 V, and 11 times today's switch would raise the release step from -0.101 % to -0.3 to -1.1 %.
     - serious
     - lvt pfet bypass switches with their wells on the driven side, sized for about 12 kOhm at ss, -40 C, 1.71 V, turned off slowly; the release step judged at ss, -40 C, 1.71 and 1.89 V and at ff.
     - Not built yet, listed in signoff/pending (settled_start_up).
   * - R47
     - After the dump buffer moves to icp_ref, ib_cp still sets the pump's cascode gates, and the up/down mismatch rises from 0.91 % to 3.27 % as ib_cp goes from 10.6 to 20 uA.
     - serious
     - Every bias of the pump follows icp_ref; R42 closes only on the bias-fed bench at ss with the passives low, 125 C, 1.71 V.
     - Not built yet, listed in signoff/pending (crossings).
   * - R48
     - A falling-edge stage into a latch cannot resolve the 0.50 ns low phase at 900 MHz at the slow corner, and one enable delay per corner cannot find the window.
     - serious
     - The output-enable gate is built from TSPC stages like the divider's, two full-period stages before a negative-level latch held closed while disabled, and en falls only after the gate has closed.
     - Not built yet, listed in signoff/pending (quiet_when_disabled).
   * - R49
     - The start wait is also the middle tap's settling from 0 V (1.57 us at ss, -40 C, 1.89 V), and TRIM_WAIT of 0.64 us is about two force time constants, so the trim gates read C1 3 to 8 mV off the taps.
     - serious
     - The start wait is the larger of the oscillator's start-up and the middle tap's settling from 0 V at the weakest point, plus 25 %, and TRIM_WAIT is at least five force time constants.
     - Not built yet, listed in signoff/pending (settled_start_up).
