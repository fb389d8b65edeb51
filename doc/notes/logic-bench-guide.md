# Logic bench on the loop model

The logic bench closes every loop of the logic (cuylo_logic, built from rtl/files.f) around the event-driven loop model in Icarus through cocotb. The model stands in for the analog blocks: the detector, pump, filter, oscillator, divider, window detector and drift monitor. The bench drives ref_clk, fb, late, vlow and vhigh at the times that the model computes, reads every logic output after each reference edge, and counts the checks that fail.

## Loop model

model/events.py steps once per reference cycle. After the bench drives a reference edge, it reads the logic outputs (band, fine, cp_code, n, force_tap, hold, realign, late_clr, wd_bound, en, settle) and hands them to the model, which returns the fb and late edges up to the next reference edge. The state is the filter (R1, C1, C2, R3 and C3, with the pump into the C2 node and vtune on C3), the oscillator phase and the divider.

| part | how it is modelled |
|---|---|
| filter | exact state-space update in the filter's three modes, with a constant current between any two edges |
| oscillator | band table interpolated in vtune, times the fine DAC's scale, linearised about vtune over steps of 5 ns at most |
| oscillator start-up | no fb edge until oscillator_start_s after en rises, or bias_settle_s when that is later |
| fine settling | with settle high, a new fine scale is approached exponentially and the step from 127 to 64 comes within 0.5 % in oscillator_fine_settle_s; with settle low it follows the filter's time constant (oscillator_filter_tau_s, 35 us when absent); settle falling steps the frequency by oscillator_release_step, which then decays with the filter |
| divider | counts oscillator cycles, fb falls 6 cycles before the end of a cycle, the ratio on n when fb falls sets the cycle after next, fb lags the count by divider_delay_s |
| realign | seen after edge E1, parks at the first cycle end after the falling reference edge, restarts on E3, first fb edge one full ratio plus the delay later |
| detector and pump | tri-state, reset after pfd_reset_delay_s, up and down currents from icp and icp_mismatch, leakage always drawn |
| hold | pump off and detector held in reset |
| force | vctrl, vtune and the C1 node relax to the tap with force_tau_s |
| window detector | late is set once exactly one of up and dn has been high for the bound of wd_bound, and late_clr clears it only after that pulse has ended |
| drift monitor | vlow and vhigh compare vctrl with the vmon thresholds at each reference edge, without hysteresis |
| disturbances | reference gaps, a frequency offset, an oscillator pinned to one frequency, and a drift multiplier that follows loop time |

The bench also reads the outputs just before each reference edge, and the model applies those to the edge itself. A change made on the falling reference edge (hold) or in the fb domain therefore meets the next reference edge as it does in the circuit, though the model sees it at that edge and not when it happened, up to 20 ns late.

## Parameters

The bench reads model/params/tt.json, which the model bench generates from the blocks at tt, and falls back to tests/cases/logic_params.json while that file is absent. model/params.py checks every key and unit, and a missing, non-finite or garbled entry stops the bench. The oscillator's start-up keys are read and checked by model/events.py (`events.load`), A file without them gives the oscillator no start-up time beyond the bias and an instant fine step under settle, as before, while a tracking step with settle low still follows the 35 us filter. pytest uses the same file as the command bench.

Should a generated file hold the oscillator at fine = 64 alone, the two drift cases cannot pass and become listed misses (see the note on the missing fine scale).

## Running it

The sign-off row runs the command bench:

    signoff sim signoff/cuylo.toml logic --corner tt

It prints `failures` (failed checks over every case) and `reset_unknown` (from the reset test of the logic). To run one case while working, use pytest:

    python3 -m pytest tests/logic -k coldstart_800 -s

Each case writes its checks and figures into build/logic/results.

## Cases

| case | what it runs | what it checks |
|---|---|---|
| refused_writes | DIV_INT of 19 and 11, SPREAD of 328, a window of 7, a write to 0x0A and to STATUS | write_refused is set, no register or output moves, CTRL[4] clears the flag, a legal write is taken |
| coldstart_600, _800, _900 | reset, divide word, start | lock within 30 us of the start write, never while forced or held, held for 5 us, frequency within 0.1 %, vctrl inside 0.50 to 1.20 V, no status error |
| band_fail | every band slowed to 0.4 of its table | band_fail is set, busy clears, lock never rises |
| restart_locked | locked at 600 MHz, N = 18 and start | lock is low when the first code moves, lol stays low, relock at 900 MHz |
| staged_divide | locked at 800 MHz, N = 12 without start | codes, lock and frequency kept, the staged word reads back |
| reference_lost | locked at 800 MHz, 20 us without reference | lol within 3 us of the last edge, hold and low lock in the gap, codes kept, relock within 6 us of the first returning edge, lol sticky until CTRL[2] |
| reference_lost_spread | locked at 802 MHz (N = 16.04) with 0.5 % spread, 20 us without reference | as reference_lost, and lock held over the spread period after the relock |
| spread_on_off | spread switched on and off while locked | the divide ratio's 4 us means are flat, then swing 0.4 to 0.6 %, then flat again, and lock holds |
| spread_16p04, spread_17p000 | 0.5 % spread over four periods | no lock drop and no lol, a swing of 0.4 to 0.6 % with its top at N, no step between 4 us means beyond the triangle's slope |
| pinned_fast | oscillator pinned 0.3 % fast as the loop closes | lock never rises |
| trim_low_tap_short, trim_high_tap_short | taps moved by a few millivolts so that one trim count falls just short of a whole count and the other just past one | the pump code is the one the two counts give, and the loop gain lies within 0.77 to 1.30 of nominal |
| band_boundaries | targets 0.5 % on each side of every band boundary inside 600 to 900 MHz, spread off and at 0.5 % | the chosen band reaches the target and the spread trough within 0.55 to 1.15 V, and each target locks within 30 us of its start write |
| drift_slower, drift_faster | locked at 800 MHz with spread and tracking, oscillator moved by 10 % over 2 ms | vctrl inside 0.50 to 1.20 V, lock never drops, fine steps only the right way, and steps that way once vctrl has crossed the drift monitor's threshold on that side, and vctrl ends inside 0.60 to 1.10 V |
| track_limit | locked at 800 MHz, oscillator slowed by 20 % over 0.5 ms | fine climbs one step at a time to 127 and stays there, track_limit is set |
| restart_after_track_limit | track_limit as above, then start with fine at 127 | lock clears and returns within 60 us, the band search begins no sooner than the start-up wait after the start, settle is high from the start until the search and low after it with fine at 64, lock held for 5 us, frequency within 0.1 %, vctrl inside 0.50 to 1.20 V, track_limit cleared |
| two_starts | two start writes 40 ns apart from reset | the wait (START_WAIT_CYCLES, read from the logic) covers 1.25 times oscillator_start_s, the band search begins no sooner than the wait after the second start, settle as above, lock and frequency within 0.1 % |
| settle_every_start | cold start at 800 MHz, then N = 12 and start while locked | settle low before the first start, high from each start until its band search with fine at 64, low after it, and relock at 600 MHz |

The figures for the model bench come from model/scenarios.py, whose `run(parameter_file, scenario, target_mhz)` runs one lock sequence through the same harness and returns coldstart_us, relock_us, unlock_flag_us or false_unlocks.

## Results

Every figure below comes from the model with the logic at tt, not from transistors. The first column is `python3 -m pytest tests/logic` on 23 December 2026 with model/params/tt.json, which the model bench made from the schematic blocks at tt, with the fine DAC and the drift monitor measured. That file has no oscillator start-up keys yet, so its oscillator runs once the bias has settled and takes a fine step under settle at once. The second column is every case run through the same harness (model/scenarios.py `run_case`) on tests/cases/logic_params.json, whose test inputs give the oscillator 1.2 us of start-up, 0.4 us for the fine step under settle and a release step of -0.08 %. The pytest run took 9.1 minutes on one core beside other jobs. `signoff sim signoff/cuylo.toml logic --corner tt --out build/runs/logic` on the same tree and file read failures = 0 and reset_unknown = 0 and met both rows, in about 11 minutes beside the flow, of which the two drift cases took 6.2 minutes.

| figure | model/params/tt.json | tests/cases/logic_params.json | limit |
|---|---|---|---|
| failures (every check of the 22 cases) | 0 | 0 | 0 |
| cold start at 600, 800 and 900 MHz | 20.1, 22.0 and 20.12 us | 20.1, 20.1 and 21.4 us | 30 us (specification) |
| worst cold start over the 20 band boundary targets | 22.68 us | 22.64 us | 30 us (specification) |
| loss of lock flagged after the last reference edge, 800 MHz | 0.28 us | 0.28 us | 3 us (specification) |
| relock after 20 us without reference, 800 MHz | 2.96 us | 2.96 us | 6 us, 3 us stretch (specification) |
| the same at 802 MHz with 0.5 % spread | 0.28 us and 2.96 us | 0.30 us and 2.96 us | 3 us and 6 us (specification) |
| lock drops over four spread periods at N = 16.04 and 17.000 | 0 and 0 | 0 and 0 | 0 (specification) |
| restart after track_limit, start write to lock | 20.0 us | 20.64 us | 60 us (bench time-out) |
| two starts 40 ns apart, band search after the second start | 2.06 us | 2.06 us | 2.0 us at least (start-up wait) |
| settle high before each band search | 2.02 to 2.06 us | 2.02 to 2.06 us | the start-up wait |

The reset test (tests/reset) found no unknown output bit, settle included, in the same tree.

The bench also fails as it should on the logic's deliberate test bug that takes the spread from the fraction alone (tests/cases/rtl_spread_on_fraction.patch, applied to a copy). On that copy, spread_16p04 reads 8 lock drops, lol, a 6.2 % swing of the divide ratio and a step of 0.985 between two 4 us means, and spread_17p000 reads one lock drop.

## Limits of the bench

- It runs at one corner with one parameter file. The band boundary sweep uses the tt tables only, while the design review asks for the ss and ff tables as well.
- The model has no noise, and the drift monitor has no hysteresis.
- The generated parameter file has no oscillator start-up keys until the model bench writes them from the start-up runs, so the model's start-up and fine settling are exercised only on the bench's own file (the second column above).
- The fine scale and the drift monitor's thresholds of the bench's own file are the plan's values. The generated file carries measured ones.

## Drift cases on the parameters of 23 December

With model/params/tt.json regenerated on 23 December (the redrawn oscillator, band 4 at 0.97 V for 800 MHz, Kvco about 300 MHz/V), the 10 % faster move takes vctrl only down to 0.704 V, above the drift monitor's 0.650 V threshold, so the drift tracking has no reason to step and fine stays at 64. The case first required fine to move in every run and failed there, although the logic did what it should. It now requires a step the drift's way only once vctrl has crossed the threshold on that side, and never a step the other way. Downward tracking is therefore not exercised at tt by this case with these parameters. The 10 % slower move takes vctrl to 1.057 V and fine from 64 to 125 (pytest run of the three cases on 23 December).

The settle check of restart_after_track_limit found one sample with settle low just before the estimated start of band search. settle falls on the edge that raises the first counting gate, and the bench estimates that edge as one reference period before realign, which can follow one or two edges later. The check now ends one period before the estimate.
