# Pump and detector testbench run lengths

## Run kinds of the pump testbench

The pump testbench runs once at each corner and once for each of the ten mismatch samples at tt. A sample is judged only on static_phase_mismatch, which reads spe_max_ps, so a sample runs only the three charge windows (20 to 80 ns) at each code and control voltage. The deck tells the two kinds apart by the kit's mismatch switch, which signoff turns on in a sample run alone (MC_MM_SWITCH, read into the control block through .csparam). It prints `pump_run corner` or `pump_run sample` once, and each point line then carries the three charges in a sample and the charges, both currents and the dump level at a corner. The post script takes the kind from that line, fails on a point line of the other kind, and prints spe_max_ps alone for a sample. The corner runs still print every figure that cp_mismatch, the code 0 and code 7 current rows and static_phase_codes read.

Note that the samples no longer print mismatch_max_pct, which no row judged there. Before the change that figure reached 10.10 % in sample 7 at tt, above the 10 % that cp_mismatch sets at the corners.

## Stop time of a corner run

A corner run was first cut to stop at 109.5 ns, where its last window (the up current, 107 to 109.5 ns) ends. In a run of the tt deck at codes 0 and 7 and 0.85 V, the charges and the down current read the same to the digit, but the up current at code 0 and 0.85 V moved from 6.616953 to 6.617239 uA and at code 7 from 26.52471 to 26.52589 uA.

meas avg does not interpolate at the end of its window. It ends on the first time point at or past `to`, which in a run to 125 ns lay between 109.500 and 109.549 ns. A run stopped at 109.5 ns puts its last point exactly there, so the window is shorter.

A corner run now stops at 110 ns, the feedback edge that ends the up pulse. That edge is a breakpoint of the feedback source in the long run as well, and with a 50 ps step the largest and first time steps depend on the stop time only for stops under 5 ns, so every step up to 110 ns is the same and every reading is identical. A sample stops at 80 ns, which is the end of its last charge window and also a feedback breakpoint.

## Detector crossings

The ss corner is 125 C and 1.71 V and the ff corner -40 C and 1.89 V, so a crossing row on every process ran those two points a second time, byte for byte the plain corner runs. The crossing rows are now split by point, and the two points that a corner already is are left to the plain rows pfd_reset_delay_min, pfd_reset_delay_max and pfd_dead_zone, which hold the same limits. Every process still runs all four crossings, and the detector bench makes 13 runs instead of 15.

## Processor time

Measured with /usr/bin/time around `signoff sim signoff/cuylo.toml BENCH` on 24 December 2026, beside other benches on a loaded machine, schematic blocks. The detector's runs before the change at ss and ff come from `--corner ss,ff`, which sets each row's corners and so runs the old set of points.

| bench and runs | before | after | figures |
|---|---|---|---|
| pump at tt, the corner and ten samples | 1550 s | 890 s | identical to the digit |
| pfd at tt, the corner and four crossings | 287 s | 263 s | identical to the digit, the same five runs |
| pfd at tt, ss and ff, 15 runs before and 13 after | 835 s (287 s at tt and 548 s at ss and ff, two runs) | 734 s | identical to the digit at every point |
