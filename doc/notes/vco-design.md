# Ring oscillator and output buffer

The oscillator (`vco`) is a three-stage pseudo-differential ring. Each stage is two inverters, one per rail, with a cross-coupled pair at a quarter of their size that keeps the rails complementary. The ring runs from its own supply node (vring), fed through a cascode (xpc_a to xpc_h) by two p-channel headers, so the frequency follows the ring current. A 1 pF MIM capacitor holds vring over a cycle.

The fixed header (xphf_a to xphf_h) carries about three quarters of the ring current at 800 MHz. Its current starts as a reference of vgs / R: xm1, biased by a copy of ib_vco, sets its own gate-source voltage across xrr through the follower xm2, so the reference does not follow vdd. The reference is copied into a 7-bit DAC of 1 um nfet fingers (336 fixed units plus the code, 0.25 uA a unit), whose sum flows through the header's diode (xpfd). The diode's gate reaches the header through a 1.5 MOhm res_high_po and a 9.8 pF MIM to vdd, which with the header's gates gives a corner near 2.4 kHz, far below the loop bandwidth. The filter keeps the noise of the reference, the DAC and the diode out of the ring, and it slews each fine step over tens of microseconds. A pfet (xbypass) shorts the filter resistor for about 1.4 us after en rises, timed by an RC delay on en, and for as long as settle is high. The fixed current then settles within the bias wait, and the fine step of a restart settles before band search (see the note on the start-up bypass).

The tuning header (xpht_a, xpht_b) copies 14 times the current of an lvt n-channel converter, (vtune - Vgs) / R with res_high_po degeneration, and carries the rest. The converter is 256 um wide, so it stays near strong inversion at the bottom of the control window, where a narrower device bent the tuning curve. Across the window the tuning part moves the ring current by about 35 %, which gives each band a span of about 21 %.

Every diode of the header path has a cascode in series, with its gate taken below the cascode, so the diode's drain sits at the header's drain. The cascode gates (vcasf) are set by an lvt diode (xpcb) on about 40 uA copied from ib_vco, about 0.15 V below what the cascodes need, so the headers keep that much drain-source voltage at every corner. vcasf sits behind 1 MOhm and a 5 pF MIM to vdd, which filters the bias noise and still lets vcasf follow supply steps. A second pfet (xcbypass) shorts that resistor at the same times as xbypass. The diode's current is set by how fast vcasf must come down from vdd after en rises, because every cascode, the reference's too, is off until it does. Both gates are referred to vdd and the ring is fed from the cascode, so the ring current does not follow the supply.

The temperature slopes are balanced against each other. The ring alone runs 2 to 3 % faster from -40 to 125 C at a fixed current, and the tuning current at a fixed vtune rises because the converter's threshold falls. The reference falls, because xm1 runs in moderate inversion, where its gate-source voltage drops by about 3 %, while xrr rises by 9 %.

Every one of the six ring nodes carries the same 4-bit binary MIM bank. The top plate sits on the ring node and the bottom plate on an n-channel switch to vss, so an open switch leaves only the MIM in series with its bottom plate and the switch junction. band 0 (all switches open) is the fastest band and band 15 the slowest. The bank ratio covers the spread between the slow and the fast corner, which is about 1.5 to 1 at a fixed code.

When en is low the header gates and the diodes are pulled to vdd, the converter is opened, the reference's follower is held off, and the ring stops. ib_vco ends in a diode-connected n-channel device as the bias block expects, and the oscillator draws two copies of it, 10 uA for xm1's bias and about 40 uA for vcas.

The buffer (`vcobuf`) couples outp and outn through 20 fF MIM capacitors into two inverters that are self-biased at their threshold by 30 kOhm feedback resistors, so the duty cycle does not depend on the ring's swing or common mode. A weak cross-coupled pair aligns the two phases. The outp side drives clk_out through a taper of three inverters (up to 9/18 um), and the outn side drives clk_div through two.

## Ports

| vco port | direction | meaning |
|---|---|---|
| vtune | in | control voltage, 0.50 to 1.20 V, gate load only |
| ib_vco | in | 10 uA from the bias block into a diode-connected nfet, copied for the reference's bias and vcas |
| en | in | high runs the oscillator |
| settle | in | high bypasses the header and cascode gate filters, held by the logic from each start until band search |
| band0 to band3 | in | band code, band0 is the LSB, band 0 fastest |
| fine0 to fine6 | in | fine code, fine6 is the MSB, 64 is the middle, a higher code runs faster |
| outp, outn | out | ring outputs, swing from vss to vring |
| vdd, vss | supply | |

| vcobuf port | direction | meaning |
|---|---|---|
| inp, inn | in | from outp and outn |
| clk_div | out | divider clock |
| clk_out | out | output clock into 200 fF |
| vdd, vss | supply | |

## Device sizes

| devices | type | W / L (um) |
|---|---|---|
| ring inverters | pfet_01v8, nfet_01v8_lvt | 12 / 0.15, 6 / 0.3 |
| ring cross-coupled pairs | pfet_01v8, nfet_01v8_lvt | 3 / 0.15, 1.5 / 0.3 |
| fixed header | pfet_01v8_lvt | 8 x 540 / 1 |
| tuning header | pfet_01v8_lvt | 2 x 840 / 0.5 |
| ring cascode | pfet_01v8_lvt | 8 x 720 / 1 |
| header diodes and their cascodes | pfet_01v8_lvt | 480 / 1 and 480 / 1 (fixed), 120 / 0.5 and 80 / 1 (tuning) |
| reference xm1, xm2, xrr | nfet_01v8_lvt, res_high_po | 8 / 1, 32 / 0.5, w = 0.35 l = 30 |
| fine DAC units, diode | nfet_01v8 | 1 / 2 a finger, 336 + code fingers, 80 fingers |
| filters | res_high_po, cap_mim_m3_1 | w = 0.35 l = 1500 and 70 x 70 (header gate), l = 1000 and 50 x 50 (vcasf) |
| tuning converter | nfet_01v8_lvt, res_high_po | 256 / 1, w = 0.35 l = 19 |
| cascode bias xncb, xpcb | nfet_01v8, pfet_01v8_lvt | 8 / 2, 22 / 1 in two fingers |
| filter bypass switches | pfet_01v8 | 2 / 0.15 each |
| band MIM, per node | cap_mim_m3_1 | 2.6 x 2.6 unit (about 15 fF), binary to 8 units |
| band switches | nfet_01v8 | 0.5 / 0.15 per unit |
| buffer input inverters | pfet_01v8, nfet_01v8 | 1 / 0.15, 0.5 / 0.15 |

## Results

The table gives the `vco` bench on the extracted layout (Magic's extraction with fingers merged) from `signoff run signoff/cuylo_vco.toml -j 3` on 23 December 2026, which ended SIGNOFF PASS, with the bias block and the buffer as schematics.

| figure | tt | ss | ff |
|---|---|---|---|
| fmin_mhz | 332 | 267 | 420 |
| fmax_mhz (f_fast_1p2_mhz) | 1324 | 1117 | 1553 |
| overlap_min_pct | 15.4 | 10.7 | 18.5 |
| span_min_pct | 24.4 | 21.3 | 25.4 |
| kvco_lin_pct | 4.46 | 2.75 | 5.20 |
| band and vtune for 800 MHz | 4 at 0.990 V | 2 at 0.902 V | 6 at 0.867 V |
| kvco_800_mhz_per_v | 295 | 272 | 317 |
| power_mw | 2.48 | 1.98 | 2.84 |
| drift_pct | 1.15 | 1.95 | 4.39 |
| pushing_pct_per_100mv | 0.48 | 0.66 | 0.33 |
| fine reach down, up (% of frequency) | 8.54, 7.90 | 8.74, 8.03 | 8.18, 7.58 |
| fine_reach_down_d, fine_reach_up_d | 7.46, 6.90 | 4.47, 4.11 | 1.86, 1.73 |
| fine_step_pct | 0.131 | 0.176 | 0.134 |

The fine reach at the moved point of a drift case was read from scratch transients of the same extraction at ff, band 6, each started from the DC solution. D is the change in frequency at code 64 between the calibration point, at the vtune that gives 800 MHz there, and the moved point at the same vtune. The reach is the change from code 64 to code 0 or 127 at the moved point, as a share of the frequency at 64, over D.

| case at ff | D (%) | reach down (D) | reach up (D) |
|---|---|---|---|
| -40 C, 1.71 V to 125 C, 1.89 V | 2.78 | 2.21 | 2.07 |
| 125 C, 1.71 V to -40 C, 1.89 V | -1.77 | 5.08 | 4.77 |
| -40 C, 1.8 V to 125 C, 1.8 V | 2.22 | 2.78 | 2.58 |

Every case read clears 1.25 D, so the DAC keeps its 336 fixed units. The three other drift cases and the tt and ss corners were not read at their moved points.

The schematic figures below are older and come from the schematic with estimated wire loads, from the `vco` bench run with `signoff sim` one corner at a time, in a configuration that holds the oscillator's rows without the two crossing rows. Those runs were made before the last changes to the filters (xrflt from 60 kOhm to 1.5 MOhm, the cascode gates behind their own filter and the header gate's pull-up removed), which move no DC current. A scratch transient of the held band at tt after the change read 763.6 and 773.3 MHz at -40 C and 125 C, 1.71 V, against 761.8 and 773.3 MHz in the bench.

| figure | tt | ss | ff |
|---|---|---|---|
| fmin_mhz | 404 | 321 | 521 |
| fmax_mhz (f_fast_1p2_mhz) | 1548 | 1291 | 1847 |
| overlap_min_pct | 14.4 | 10.2 | 15.4 |
| span_min_pct | 20.8 | 18.1 | 21.7 |
| kvco_lin_pct | 5.08 | 3.41 | 5.77 |
| band and vtune for 800 MHz | 6 at 0.957 V | 3 at 0.713 V | 9 at 0.879 V |
| kvco_800_mhz_per_v | 264 | 248 | 276 |
| power at 800 MHz, ring and its bias (mW) | 2.44 | 1.84 | 2.87 |
| drift_pct | 1.66 | 2.33 | 4.71 |
| pushing_pct_per_100mv | 0.59 | 0.80 | 0.40 |
| fine reach down, up (% of frequency) | 9.08, 8.41 | 9.36, 8.65 | 8.70, 8.08 |
| fine_reach_down_d, fine_reach_up_d | 5.48, 5.08 | 4.02, 3.72 | 1.85, 1.72 |
| fine_step_pct | 0.139 | 0.200 | 0.150 |

The buffer's figures were not rerun on this oscillator, because the vcobuf bench still instantiates the oscillator without its fine ports. A `vco` run takes 10 to 25 minutes a corner on one thread on a loaded machine.

Tuning at tt, frequency in MHz (fine at 64). doc/plots/tuning_curves.png draws the same run, and `python3 doc/plots/tuning_curves.py RUN_LOG LABEL` redraws it from a vco bench's run.log.

| band | 0.50 V | 0.85 V | 1.20 V |
|---|---|---|---|
| 0 | 1256 | 1396 | 1548 |
| 1 | 1114 | 1244 | 1386 |
| 2 | 992 | 1109 | 1238 |
| 3 | 898 | 1006 | 1125 |
| 4 | 812 | 910 | 1018 |
| 5 | 747 | 838 | 938 |
| 6 | 688 | 772 | 865 |
| 7 | 640 | 719 | 806 |
| 8 | 594 | 666 | 747 |
| 9 | 557 | 626 | 702 |
| 10 | 524 | 588 | 660 |
| 11 | 495 | 556 | 624 |
| 12 | 468 | 525 | 589 |
| 13 | 444 | 499 | 560 |
| 14 | 423 | 475 | 533 |
| 15 | 404 | 454 | 509 |

## Benches

The `vco` bench sweeps all 16 bands at nine vtune points (0.50, 0.55, 0.64, 0.745, 0.85, 0.955, 1.06, 1.15 and 1.20 V) with fine at 64, the ring loaded by vcobuf, clk_div loaded by an inverter gate and 5 fF, and clk_out by 200 fF. ib_vco comes from the bias block, whose other outputs end in diode loads. vtune is driven through 20 kOhm and 0.3 pF, as from the filter, and every logic input through 2 kOhm. Each transient starts with vring at 0.72 vdd and a kick on the ring nodes, and measures six periods at clk_out after four settling periods, with trap integration and at least 50 steps a cycle. The post script reports the lowest and highest frequency, the smallest overlap of the adjacent pairs that meet between 600 and 900 MHz, the narrowest span, the worst local slope in the middle 60 % of the window against the slope between the 0.55 V and 1.15 V taps, and Kvco and ring power at 800 MHz in the band that reaches it nearest mid-window.

After the sweep the bench holds the band nearest 800 MHz at vtune 0.85 V and runs it at -40, 27 and 125 C and 1.71, 1.8 and 1.89 V. The drift is the widest spread of those nine frequencies over the one at 27 C and 1.8 V, and the pushing is the largest change between 1.71 and 1.89 V at one temperature, per 100 mV, over the frequency at 1.8 V. At 27 C and 1.8 V it then steps fine to 0, 63, 64, 65 and 127. The reach on each side is the change from code 64 to the end code over the frequency at 64, divided by the drift, and the step is the larger change next to code 64.

The `vcobuf` bench sweeps the bands at 0.50, 0.85 and 1.20 V from the fastest down to the first band whose 1.20 V point lies below 600 MHz, and judges the duty cycle of the points between 600 and 1000 MHz (doc/notes/vcobuf-bench-point-history.md). To run one corner, use `signoff sim signoff/cuylo.toml vco --corner ss`. The two crossing rows of the oscillator have benches of their own, vco_ends and vco_slope, with only the points that their figures need (doc/notes/vco-bench-points.md).
