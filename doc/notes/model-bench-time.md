# Model bench: time limit at ss and ff

## What failed

With the jitter estimate and the lock sequences added, `signoff sim signoff/cuylo.toml model --corner ss,ff` (run as two parallel runs with their own --out folders) stopped at 25 minutes at both corners, inside the jitter estimate. The machine's load average was 13 to 18 on 8 cores during the run. At tt, with a lighter load, the same bench took about 17 minutes.

## Cause

At ss the block measurements took 11.6 minutes under that load: the tuning tables 5.3, the detector and pump in lock 3.4, the divider 1.1 and the window 0.9. The jitter estimate, which takes about seven minutes a corner on an idle core, had run 13 minutes without finishing.

## Fix

The block measurements were shortened: the tuning runs measure four periods instead of six, the lock runs take one cycle for each offset and a 50 ps largest step, the divider warms up for 20 ns, the window bisection takes five steps (47 ps), and the drift monitor has its own small deck. Each figure is printed as soon as it is known. The jitter estimate is run once, at the frequency with the lowest bandwidth, because that is where the oscillator's noise is least suppressed. In the next run at tt, with a load average of 10 to 13 on 8 cores, the bench took 17 minutes: 8.8 for the block measurements, about 7 for the jitter estimate and 1 for the lock sequences. The runs at ss and ff that followed, side by side with a load average near 12, took 19 and 22 minutes. That leaves little margin under the 25 minutes, so a heavier load can still push a corner past the limit, and you should not run the bench beside a full set of other simulations.

## Time limit with the start-up runs

### What failed

With the jitter estimate moved to the noise bench, the tuning table read from the tenth edge with settle held, and the startup bench's two runs called from the model bench, `signoff sim signoff/cuylo.toml model --schematic --corner tt --out build/runs/model_tt` (23 December 2026) was stopped at its 40-minute limit inside the start-up runs. The load average was 12 to 17 on 8 cores.

### Cause

The tuning deck took 14 minutes under that load, about twice its earlier time, because each of its 101 readings now runs 16 periods instead of 8. The window, divider and settling decks took 3 minutes. The startup bench's two runs are 4.2 us and 7.2 us of ring transient at a 12 ps largest step, about 350,000 and 600,000 time points. On a loaded core they need more than half an hour, and on an idle core the longer one alone takes about 30 minutes, judged from a 3 us run of the same oscillator (151,000 points in 8 minutes).

### Fix

The loop figures are printed before the start-up runs, so a run that is stopped still shows them in its command log. The start-up runs were then shortened: a 30 ps largest step (20 ps at ss), the en run ending 0.5 us after settle falls (2 us more, with the node kicks, at tt only) and the fine run 1 us after the fine step. The model bench makes them itself and prints the start-up rows, so no other bench repeats them. `signoff sim signoff/cuylo.toml model --corner tt`, `--corner ss` and `--corner ff` (23 December 2026, each beside five other benches, load average 5 to 13 on 8 cores) took 9.1, 8.1 and 10.6 minutes with the start-up runs' earlier check-free form at tt.
