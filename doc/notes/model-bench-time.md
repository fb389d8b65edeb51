# Model bench: time limit at ss and ff

## What failed

With the jitter estimate and the lock sequences added, `signoff sim signoff/cuylo.toml model --corner ss,ff` (run as two parallel runs with their own --out folders) stopped at 25 minutes at both corners, inside the jitter estimate. The machine's load average was 13 to 18 on 8 cores during the run. At tt, with a lighter load, the same bench took about 17 minutes.

## Cause

At ss the block measurements took 11.6 minutes under that load: the tuning tables 5.3, the detector and pump in lock 3.4, the divider 1.1 and the window 0.9. The jitter estimate, which takes about seven minutes a corner on an idle core, had run 13 minutes without finishing.

## Fix

The block measurements were shortened: the tuning runs measure four periods instead of six, the lock runs take one cycle for each offset and a 50 ps largest step, the divider warms up for 20 ns, the window bisection takes five steps (47 ps), and the drift monitor has its own small deck. Each figure is printed as soon as it is known. The jitter estimate is run once, at the frequency with the lowest bandwidth, because that is where the oscillator's noise is least suppressed. In the next run at tt, with a load average of 10 to 13 on 8 cores, the bench took 17 minutes: 8.8 for the block measurements, about 7 for the jitter estimate and 1 for the lock sequences. The runs at ss and ff that followed, side by side with a load average near 12, took 19 and 22 minutes. That leaves little margin under the 25 minutes, so a heavier load can still push a corner past the limit, and you should not run the bench beside a full set of other simulations.
