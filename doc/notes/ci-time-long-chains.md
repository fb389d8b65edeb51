# CI time: long chains of single runs, and the faults check

## What failed

CI on a clean clone of the commit that ran each drift case in a thread of its own was green but took 3364 s on 8 cores, over the 45 minutes. The same benches had taken 2730 s two commits earlier, although the change cut the faults check's longest rerun.

## Cause

Each bench at a corner was timed alone or beside a few others (`signoff sim signoff/cuylo.toml BENCH --corner tt`, 23 December 2026), with benches/spice.py now writing each deck's run time and processor time to times.tsv in the run folder. Processor time at tt:

| bench | processor time | longest chain of runs, one after another |
|---|---|---|
| vco (plain, hot-low and cold-high runs) | 1250 s | about 420 s a run |
| loop | 883 s | tuning, then the settling run (about 450 s), then the transistor runs (312 s) |
| model | 852 s | tuning (326 s), static, window, divider, lock decks, start-up (248 s), lock sequences |
| divider | 583 s | three runs side by side, 230 s |
| noise | 532 s | every run one after another |
| vmon | 338 s | the corner, four crossings and 20 mismatch samples, 25 short runs |
| pfd | 284 s | the corner and four crossings, five runs |
| logic (no corners) | 254 s | 22 cases one after another |
| window | 219 s | two runs side by side |
| flow (no corners) | 1281 s on two threads | detailed routing 487 s |
| pump (the corner and ten mismatch samples) | 1224 s | eleven runs |
| realign | 282 s | one run |
| vcobuf | 180 s | one run |

Over the three corners, the crossings and the samples, the whole-design run's rows need about 18,500 s of processor time by these figures (the pump 13 runs, the detector 15, the drift monitor 35), the drawn oscillator's run beside them another 1200 s and the tests 550 s, so about 2500 s on 8 cores, if the cores stay busy. The loop and model benches were each a chain of 850 to 880 s on one core. The change below assumed that, when the drift bench's three corners started 21 ngspice runs beside them, such a chain's share of a core fell and it ran on after the others had ended, with cores idle; the CI run after the change (last section) showed instead that the rows keep every core busy to their end. After the rows, the faults check reruns the drift bench at three corners and the logic bench, and its length is the drift bench at ss, where the case calibrated at -40 C and 1.71 V reads from 300 ns or 1 us at every step.

## Fix

The chains were cut where their runs share no result, and no bench starts more than a few runs at once. Every change keeps each reading as it was:

- loop: the settling run and the transistor runs run side by side.
- model: the start-up runs start first and run beside the rest; the tuning table is read in two runs side by side, bands 0 to 7 and bands 8 to 15 with the fine codes.
- noise: the two kinds of kick run side by side, and after them the probe, frozen-point, supply, pump, filter and edge-jitter runs, up to three at once.
- drift: a case's reads start at the hold that its earlier reads at the same temperature and supply needed, instead of reading again from 20 ns and 300 ns each time. A read restarts the transient from zero, so it gives the reading that the later hold gave. Each case learns only from its own reads, so the figures do not depend on the threads' timing. The points of a deck that each carry their own bounds run in runs of their own, and the six cases run at most four readings at once, the cold cases first.
- logic: three cases at once, longest first, each with its own copy of the runner.
- vco and the model's tuning deck: a reading's stop time is bounded by the last reading's frequency instead of the band's lowest, since the frequency rises with vtune. The time step keeps its bound, so each point reads the same.
- Benches that print from threads print under one lock (spice.locked_print). A drift run's log had shown two progress lines run together.

Design runs after the change, each beside two to three other benches (23 December 2026, extracted oscillator, schematic blocks):

| bench and corner | before | after | rows |
|---|---|---|---|
| loop tt | 969 s | 676 s | identical to the digit |
| model tt | 832 s | 341 s | identical (bands 8 to 15 of the table move by up to 0.06 %, from the second run's first bounds) |
| noise tt | 629 s | 517 s | identical |
| drift ss | 464 s | 408 s | identical |
| vco tt, three runs | 1250 s of processor time | 1029 s | every point identical |
| logic | 345 s | 115 s | identical |

The flow was also run with a placement density of 0.50 instead of 0.60 (`make flow FLOW_WORK=... PLACE_DENSITY=0.50`): 17 % less processor time, setup slack 0.318 ns, hold slack 0.099 ns. It was not adopted, because it saves about 30 s of CI and moves the flow's figures.

## CI after the change, and what it showed

CI on a clean clone of 286a831 with an empty HOME (23 December 2026) was green and took 3302 s, still over the 45 minutes: the whole-design run's rows 2776 s and its faults 493 s, `signoff run signoff/cuylo_vco.toml` 2476 s and 31 s beside it (SIGNOFF PASS), and cuylo SIGNOFF OPEN on the one listed row. doc/datasheet.md written by that run is the same file, byte for byte, as the one written by the CI run of 13a711a, so no figure moved.

The run folders' file times show how the rows ran. Signoff starts the benches in the order of the rows in the locked limits file, then the part files: the oscillator, model and noise benches took the first eight places, the loop bench started 673 to 756 s in, the pump bench's three corners and ten mismatch samples followed, the flow started 1225 s in and the drift bench 1363 s in. Every core stayed busy to the end of the rows, with about 12 runnable processes on 8 cores (load average 12): the model bench took 651 to 797 s at a corner and the loop bench 1065 to 1256 s, against 341 s and 676 s beside two or three other benches. The last long runs were the flow (1225 to 2640 s, on two threads) and the oscillator's crossing runs at ff and ss (658 and 713 s). The rows therefore need about 2776 s times 8 cores, some 22,000 s of processor time, and cutting chains does not shorten them: it only moves which run ends last. The faults check (493 s) was also no shorter, although its drift bench at ss took 408 s beside other benches; its rerun may have been slowed by two short design runs that were started beside it near its end.

What would shorten CI is less processor time. Measured so far, and not yet adopted:

- The drift monitor's deck with a 40 ns largest step instead of 10 ns: `signoff sim signoff/cuylo.toml vmon --corner tt` (23 December 2026, the corner, its four crossings and 20 mismatch samples) took 137 s of processor time against 338 s, and every threshold, offset and hysteresis moved by under 0.3 uV; the leakage, at some 5e-5 pA against a 10 pA limit, moved by up to 1.7e-6 pA. It was not adopted here because the README's and the datasheet's figures come from the 10 ns run.
- The flow with a placement density of 0.50 (above): 17 % less processor time.
- Each bench that holds the oscillator reads its own tuning curves at each corner (the oscillator bench 144 points, the model 101, the noise bench 16 and more, the drift bench about 45 runs, the loop bench about ten), and the oscillator bench runs the same deck again in `signoff run signoff/cuylo_vco.toml`. These readings are about a third of the rows' processor time.

Both measured cuts above, the drift monitor's 40 ns step and the flow's placement density of 0.50, were adopted later with the other cuts of processor time (doc/notes/ci-time-cuts.md). Rerun at tt, the 40 ns step moved the thresholds and offsets by up to 0.39 uV and the hysteresis by up to 0.53 uV, a little more than the figure given above.
