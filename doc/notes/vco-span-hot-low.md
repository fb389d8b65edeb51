# Ring oscillator: narrowest band at ff, 125 C, 1.71 V

The row vco_span_min_hot_low asks that every band spans at least 16 % of its mean frequency over vtune 0.50 to 1.20 V at process ff, 125 C and 1.71 V. On the extracted oscillator the sign-off run of 22 December read 12.95 %, and a rerun of the unchanged design in a fresh worktree gave the same 12.949 % (`signoff sim signoff/cuylo.toml vco --corner ff --at temp=125 --at vdd=1.71`). The oscillator now meets the row with 16.35 % after the change described under Result.

## Cause

At that crossing every band is narrow, not only the fast ones. The extracted spans run from 12.95 % (band 0) to 16.54 % (band 15), and bands 0 to 7 all lie below 16 %, so a change to the fastest bands alone cannot meet the row. Two effects add up:

- The tuning current moves the ring current by only 22 to 24 % across the window, against 28 % at the plain ff corner (-40 C, 1.89 V). xrt is about 9 % higher when hot and the converter's gain is lower.
- The frequency follows the ring current with an exponent of 0.6 to 0.7 instead of about 0.8, because vring rises from 1.27 V to 1.38 V across the window. Band 0 also loses ring current at the top of the window (1.70 mA against 1.76 mA for band 15 at vtune 1.2 V), since its header is left with 0.24 V and its cascode with 0.09 V of drain-source voltage.

Scratch sweeps on the extracted netlist, with single devices changed in the netlist, showed that a larger tuning share widens every band at the crossing, but that the same change makes the drift at ff worse and bends the tuning curve of the slow bands at ff (-40 C). A smaller fixed current widens the span too, but lowers the fastest band at ss, which must reach 1060 MHz at vtune 1.2 V.

## Attempts

Every figure below is from the oscillator bench on the extracted oscillator (Magic's extraction after `make layout-extract`, fingers merged), with the bias block and the buffer as schematics. The crossing comes from `signoff sim signoff/cuylo.toml vco --corner ff --at temp=125 --at vdd=1.71`, the other crossing from `--corner ss --at temp=-40 --at vdd=1.89`, and the plain corners from `signoff sim signoff/cuylo_vco.toml vco --corner X`. The unchanged design's plain corners are taken from the sign-off run of the continuous integration on 22 December and were not rerun.

| figure | limit | unchanged | attempt 1 | attempt 2 (kept) |
|---|---|---|---|---|
| span_min_pct, ff 125 C 1.71 V | 16 at least | 12.95 | 17.85 | 16.35 |
| span_min_pct, tt / ss / ff | 16 at least | 20.4 / 17.4 / 21.4 | 27.9 / 23.8 / 29.8 | 24.4 / 21.4 / 25.4 |
| fmin_mhz, tt / ss / ff | 600 at most | 351 / 284 / 443 | 314 / 257 / 392 | 332 / 267 / 421 |
| fmax_mhz at ss (f_fast_1p2_mhz) | 1060 at least | 1135 | 1108 | 1117 |
| overlap_min_pct, tt / ss / ff | 5 at least | 11.2 / 6.59 / 14.2 | 19.2 / 13.3 / 23.0 | 15.5 / 10.7 / 18.4 |
| kvco_lin_pct, tt / ss / ff | 6 at most | 4.65 / 2.84 / 5.38 | 4.75 / 2.95 / 6.19 | 4.87 / 3.02 / 5.71 |
| kvco_lin_pct, ss -40 C 1.89 V | 6 at most (pending) | 10.77 | 11.74 | 11.30 |
| drift_pct, tt / ss / ff | 10 at most | 2.14 / 3.01 / 5.18 | 4.10 / 4.03 / 8.85 | 1.24 / 2.43 / 4.92 |
| pushing_pct_per_100mv, tt / ss / ff | 1 at most | 0.63 / 0.89 / 0.41 | 0.49 / 0.73 / 0.54 | 0.56 / 0.81 / 0.41 |
| fine_reach_down_d, tt / ss / ff | 1.25 at least | 4.15 / 3.00 / 1.64 | 2.01 / 2.10 / 0.90 | 6.88 / 3.58 / 1.66 |
| fine_reach_up_d, tt / ss / ff | 1.25 at least | 3.81 / 2.73 / 1.51 | 1.87 / 1.93 / 0.83 | 6.37 / 3.28 / 1.54 |
| power_mw at tt | 4 at most | 2.42 | 2.08 | 2.40 |
| kvco_800_mhz_per_v, tt / ss / ff | | 252 / 231 / 266 | 348 / 296 / 365 | 298 / 272 / 315 |
| band_800, tt / ss / ff | | 4 / 2 / 6 | 3 / 2 / 5 | 4 / 2 / 6 |

Attempt 1 shortened xrt from 21 to 18 um and lengthened xrr from 30 to 36 um, which raised the tuning share and cut the fixed current by about a sixth. The row was met at 17.85 %, but at ff the drift rose from 5.18 to 8.85 %, because the tuning share rises with temperature, and both fine reach rows fell to 0.90 and 0.83. The linearity at ff rose to 6.19 % in the slow bands. The attempt was reverted. DRC, LVS and the extraction check passed on its layout.

Attempt 2 widens xm1 from 4 / 1 to 8 / 1 um and shortens xrt from 21 to 19 um. The wider xm1 runs nearer weak inversion, so its gate-source voltage and the fixed current fall faster with temperature. That widens the bands when hot and offsets the tuning share's rise, so the drift at ff stays near 5 %. The shorter xrt keeps the fastest band at ss above 1060 MHz once the fixed current falls. Scratch sweeps on the hand-edited extracted netlist set its length: xm1 at 16 / 1 with xrt unchanged left that band at 1061 MHz, and xm1 at 8 / 1 with xrt at 18 um raised the linearity of band 15 at ff to 5.94 %. The drift bench was not rerun on this balance.

The remedy that the note on the corner crossings proposed, a lower ring current for the fastest bands, was not built, and neither was more fixed capacitance on them. It cannot meet the row, because bands 1 to 7 also lie below 16 % at the crossing, and it would lower the fastest band at ss, which has 7 % of margin.

## Layout faults met

Three layout faults were met while drawing the attempts, and each was caught by the extraction's match against the schematic or by DRC:

- With xrt at 16 um its top contact landed on the vss bar at y = 20.2 um in the control cell and shorted st to vss. Lengths from 15 to 17 um hit the bar, so the attempts used 18 and 19 um.
- With xrr longer than 30 um its top end lies above the dsum run on met2 at y = 35.8 um, and the met2 route from g1 shorted g1 to dsum. Attempt 1 crossed the run on met3.
- With xm1 moved left, its d1 lift on met3 ran 0.8 um from the pr lift and shorted d1 to pr, so d1 now rises from xm1's fourth column. Its n implant then sat 0.12 um from that of the off switch (nsdm.1), so the gap is filled.

## Result

Attempt 2 is kept. In the layout xm1 has four fingers of 2 um in place of two, starts 1.9 um further left, and takes d1 from its fourth column, and the n implants of xm1 and the follower's off switch are joined. xrt is 2 um shorter. `signoff run signoff/cuylo_vco.toml --only drc,lvs,pex` passes on the new layout.

The oscillator's gain and its frequency at a given vtune have moved. Kvco at 800 MHz is 18 % higher at tt, ss and ff (298, 272 and 315 MHz/V), and the band that reaches 800 MHz is unchanged at every corner. The loop, model and drift benches were not rerun on this oscillator and must be rerun at tt, ss and ff, as must the noise estimate, because xm1 now sets the reference with different noise. The extraction ratio table in the oscillator layout note was not remade.

The other crossing's row, vco_kvco_linearity_cold_high, was already missed and stays pending. It reads 11.30 % against 10.77 % before, most likely because the larger tuning share shows more of the converter's bend near its threshold at -40 C.

## Rerun with the start-up bypass

The cascode bias now runs at about 40 uA (see the note on the start-up bypass), which moves vcasf by +28 mV at ff, 125 C, 1.71 V. In a scratch transient of band 0 at vtune 1.2 V on the schematic, the frequency at that crossing moved from 2440.7 to 2440.3 MHz, the header's drain-source voltage fell from 0.249 to 0.237 V and the cascode's rose from 0.073 to 0.085 V, so the span should not move.

`signoff sim signoff/cuylo.toml vco --corner ff --schematic -j 2` was run on 23 December 2026 on the schematic. The crossing point timed out after 30 minutes with 134 of its 144 tuning points, on a machine loaded to about twice its cores, so the bench gave no figure. From the points in its log, bands 0 to 13 span 15.6 % (band 0) to 21.8 % between vtune 0.50 and 1.20 V. The row is judged on the extracted oscillator, whose band 0 runs slower and wider. On the redrawn layout, `signoff sim signoff/cuylo.toml vco --corner ff --at temp=125 --at vdd=1.71` on the same day read span_min_pct of 17.22 % on the extraction, against 16.35 % for attempt 2, so the row is met. On the redrawn layout, `signoff run signoff/cuylo_vco.toml -j 3` on the same day read span_min_pct of 24.4, 21.3 and 25.4 % at tt, ss and ff, against 24.4, 21.4 and 25.4 % for attempt 2.

The other crossing's row, vco_kvco_linearity_cold_high, read 8.17 % on the redrawn extraction (`signoff sim signoff/cuylo.toml vco --corner ss --at temp=-40 --at vdd=1.89`, same day), against 11.30 % for attempt 2. It still misses 6 % and stays pending. The lower cascode bias at that crossing (vcasf 20 mV lower, which leaves the header 16 mV more drain-source voltage) is the likely cause of the change, which was not studied further.
