# Oscillator benches: each row reads only its points

The tuning bench (benches/vco.sp) reads 158 points a corner: 9 vtune points in each of the 16 bands, then the band nearest 800 MHz at 9 temperatures and supplies, then 5 fine codes. Several rows need far fewer of them, so three decks share its circuit and its step and stop rules and differ only in the points they read.

| deck | points a run | configuration and bench | rows |
|---|---|---|---|
| benches/vco.sp | 158 | cuylo, vco | every plain oscillator row at tt, ss and ff |
| benches/vco_ends.sp | 32 (0.50 and 1.20 V in each band) | cuylo_vco, vco | range_low, range_high, band_overlap |
| benches/vco_ends.sp | 32 | cuylo, vco_ends | vco_span_min_hot_low (ff, 125 C, 1.71 V) |
| benches/vco_slope.sp | 128 (0.50 to 1.15 V in each band) | cuylo, vco_slope | vco_kvco_linearity_cold_high (ss, -40 C, 1.89 V) |

The bench of the drawn oscillator keeps the name vco, because its locked rows name vco.fmin_mhz, vco.fmax_mhz and vco.overlap_min_pct. The whole tuning curves are in the main configuration's vco run (build/signoff/cuylo/spec/vco/tt/run.log), which `make plot-tuning` draws and `make layout` compares between schematic and extraction. The range, overlap and span figures of the band ends deck assume that each band's frequency rises with vtune, and vco_post.py refuses a band whose 1.20 V point is not above its 0.50 V point.

## Same readings from fewer points

Every point is a transient of its own from the operating point. Its maximum step is 1/50 of an upper bound on the frequency: 2.5 GHz for band 0 at 0.50 V, the previous band's 0.50 V reading for the next band's 0.50 V point, and 1.35 times the band's own 0.50 V reading for the rest of the band. The short decks read every 0.50 V point in the same order, so every point gets the step that it gets in the whole sweep. The stop only ends the transient after the last rise that is read, and the steps before it do not depend on it. A stop that comes too early costs a second run (the retry) but never a different reading.

## Stop time

A point stops 12 cycles at a lower bound on its frequency plus 1 ns after t = 0 (14 cycles before this change). The reading ends on the eleventh rise of clk_out. In the whole sweep at tt, at ff, 125 C, 1.71 V and at ss, -40 C, 1.89 V (extracted oscillator, 24 December 2026), that rise came at most 11.72 cycles of the point's own frequency after t = 0, and the old stop came 1.32 to 1.56 times as late as that rise, and 3 to 3.9 times for band 0 at 0.50 V, whose lower bound is 400 MHz. No point needed the retry before or after the change.

## Results

Each run below is `signoff sim` of one bench at one point on the extracted oscillator, with the schematic bias block and buffer (24 December 2026, beside other benches). Processor time is user plus system time of the whole command. The first run also started the two crossing runs at tt, which were stopped after 42 s of processor time, and its figure leaves them out. Time steps are the data rows that ngspice reports, summed over the run's transients, and do not depend on the machine's load as processor time does. The 12-cycle stop cuts them by 14 % at tt, so part of the 24 % fall in processor time there is load. Every point line of the shorter runs is the same, to the last printed digit, as in the whole sweep before the change.

| run | points | time steps | processor time | figures |
|---|---|---|---|---|
| cuylo vco at tt, 14-cycle stop | 158 | 153,704 | 606 s | fmin_mhz 331.762, fmax_mhz 1324.5, overlap_min_pct 15.4699, span_min_pct 24.4202, kvco_lin_pct 4.17686 |
| cuylo vco at tt, 12-cycle stop | 158 | 132,821 | 458 s | every point and figure the same |
| cuylo_vco vco at tt (band ends deck) | 32 | 30,358 | 114 s | fmin_mhz 331.762, fmax_mhz 1324.5, overlap_min_pct 15.4699 |
| cuylo vco at ff, 125 C, 1.71 V, 14-cycle stop | 158 | 155,138 | 565 s | span_min_pct 17.195 |
| cuylo vco_ends at ff, 125 C, 1.71 V | 32 | 30,031 | 92 s | span_min_pct 17.195 |
| cuylo vco at ss, -40 C, 1.89 V, 14-cycle stop | 158 | 154,748 | 564 s | kvco_lin_pct 8.31877 |
| cuylo vco_slope at ss, -40 C, 1.89 V | 128 | 106,948 | 350 s | kvco_lin_pct 8.31877 |

## Trap: signoff sim runs the crossing points too

`signoff sim signoff/cuylo.toml vco --corner tt` ran the bench at tt and also at 125 C, 1.71 V and at -40 C, 1.89 V on the tt process, because the crossing rows named the bench's figures with `at`. Without `-j` the three runs started at once. With the crossing rows on benches of their own, the vco bench runs at the corner alone. Pass `-j 1` or `-j 2` to bound a design run of a bench with `at` rows, and `--at temp=125 --at vdd=1.71` with the crossing's corner to run one crossing.
