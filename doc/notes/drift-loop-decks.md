# Drift bench: pump and filter decks, and the read hold

The drift bench takes the pump current of every code and the loop filter's impedances at the eight temperature and supply points of its six cases. It used to read both from one deck with the oscillator on vtune, 128 pump operating points and one AC run a point. The oscillator's stopped ring took dynamic gmin stepping at every operating point, and the deck took about 110 s of processor time a corner.

## Pump and filter decks

The pump readings are taken at a held node, so none of them reaches vtune. They now run in a deck of their own without the oscillator, where the bias block's oscillator output goes into a diode load. The filter's AC run still holds the oscillator, because its tuning input is part of the fitted C3. It runs one AC analysis a point in a second deck, after the pump deck and beside the readings.

The pump deck still notes gmin stepping at its operating points, although each is several times faster than with the oscillator. The cause was not looked for.

Each form's decks were run alone from the corner files of `signoff sim signoff/cuylo.toml drift --corner X` (24 December 2026, extracted oscillator, schematic blocks), one ngspice run at a time beside other benches, with a load average of 7 to 11 on 8 cores. Processor time:

| corner | one deck | pump deck | filter deck |
|---|---|---|---|
| tt | 117.8 s | 29.8 s | 5.2 s |
| ss | 102.0 s | 25.4 s | 4.9 s |
| ff | 109.3 s | 26.9 s | 3.6 s |

The split saves about 80 s a corner, and the bench runs four times in a sign-off (three corners and the model's circuit fault at tt). Inside the bench, under a heavier load, the one deck took 188.7 s at tt and the split decks 42.4 s, and the whole bench's times.tsv fell from 829.8 s to 558.9 s. The readings' decks are the same in both forms, so the rest of that difference is the load.

The pump currents were identical to the six digits that ngspice prints at every corner. The AC values agreed to within 5e-6 of their size at tt and ss, and to within 6e-5 at ff and 27 C, well inside ngspice's default relative tolerance of 1e-3 for the operating point. At tt every line that the bench printed was the same in both forms. At ss and ff the bench's post-processing was run again on the split run's reading logs with the one deck's pump log and AC files, and it printed every line of the split run. Rounded as the datasheet gives them, the split runs' figures are the committed ones:

| row | tt | ss | ff |
|---|---|---|---|
| drift_vctrl_low (V) | 0.690515 | 0.835744 | 0.779671 |
| drift_vctrl_high (V) | 0.988521 | 0.890482 | 0.882195 |
| drift_bw_temperature_low (MHz) | 0.766582 | 0.94985 | 0.88022 |
| drift_bw_temperature_high (MHz) | 1.02486 | 1.0323 | 1.28096 |
| drift_pm_moved (deg) | 59.4196 | 57.2459 | 60.6901 |
| drift_fine_reach_down | 16.0133 | 3.98689 | 2.01522 |
| drift_fine_reach_up | 13.8702 | 3.565 | 1.89033 |

## Read hold of 10 ns

A read from 10 ns instead of 20 ns after t = 0 shortens the first transient of every reading by about a third. It was run at tt with the split decks and was not adopted, because the readings are still moving at 10 ns. Each case's drift moved by up to 0.02 % of frequency. drift_vctrl_low, drift_vctrl_high, drift_bw_temperature_high and both fine reach rows moved by more than the resolution at which the datasheet gives them, and drift_bw_temperature_low and drift_pm_moved stayed within it:

| row | read from 20 ns | read from 10 ns |
|---|---|---|
| drift_vctrl_low (V) | 0.690515 | 0.68953 |
| drift_vctrl_high (V) | 0.988521 | 0.987177 |
| drift_bw_temperature_low (MHz) | 0.766582 | 0.766537 |
| drift_bw_temperature_high (MHz) | 1.02486 | 1.02575 |
| drift_pm_moved (deg) | 59.4196 | 59.4144 |
| drift_fine_reach_down | 16.0133 | 15.8387 |
| drift_fine_reach_up | 13.8702 | 13.7231 |

By its times.tsv that run took 429.6 s of processor time, against 558.9 s for the run that read from 20 ns.
