# Logic through the OpenROAD flow

The logic (top cuylo_logic, files in rtl/files.f) goes through the stock OpenROAD-flow-scripts in $FLOW_HOME on the sky130hd platform: Yosys synthesis through read_slang, floorplan, placement, clock tree synthesis, global and detailed routing, and the flow's final reports with OpenRCX extraction. `make flow` runs it in build/flow and then times the routed layout once at each corner in its own OpenROAD session. Nothing of the flow is copied into the project. The design settings are in flow/config.mk and the constraints in flow/cuylo_logic.sdc.

You can run it with

    make flow

or through sign-off with `signoff sim signoff/cuylo.toml flow --corner tt`, which runs flow/bench.py. The bench runs `make flow` in its own folder and prints setup_slack_ns, hold_slack_ns, route_violations and power_mw. A failed flow, or a report that is missing or cannot be read, makes it exit non-zero with no figure. `FLOW_CORES` sets the flow's threads (2 by default).

## Corners

| corner | Liberty (sky130_fd_sc_hd) | use |
|---|---|---|
| slow | ss_100C_1v60 | repair and setup/hold report |
| fast | ff_n40C_1v95 | repair and setup/hold report |
| typical | tt_025C_1v80 | synthesis and power report |

The kit ships no Liberty at the specification's slow and fast points (ss at 1.71 V and 125 C, ff at 1.89 V and -40 C). The slow view is ss at 100 C and 1.60 V, which is 25 C cooler than the specification's hot end but 0.11 V below its lowest supply. The fast view is ff at -40 C and 1.95 V, above its highest supply. The flow repairs both corners together (CORNERS = slow fast) with a hold margin of 0.1 ns. Timing repair after the tree runs from flow/post_cts.tcl, which reads the constraints again with ::clock_tree_built set, so that the repair sees propagated clocks.

## Constraints

Every path is derated by 5 % (0.95 early, 1.05 late) at both corners. Inputs are driven by a buf_2 and every output drives 10 fF. Port delays count from the clock at the port, because the analog blocks take ref_clk and fb from the same nets as the logic and not from its clock tree.

| clock or port group | clock | period or delay (ns) |
|---|---|---|
| ref_clk | ref_clk | 20.0 (50 MHz) |
| fb | fb | 4.76 (210 MHz) |
| APB inputs, vlow, vhigh | ref_clk | input 4.0 max, 0 min |
| prdata, pready, band, cp_code, n, force_tap, realign, wd_bound, en, settle, fine | ref_clk | output 4.0 max, 0 min |
| late | fb | input 0.95 max, 0 min |
| lock, lol, late_clr | fb | output 0.95 max, 0 min |
| hold | ref_clk and fb | output 4.0 and 0.95 max, 0 min |

fb is timed at 210 MHz, the rate it reaches in the band search at N = 8 in the fastest band at ff. No prescaler is used and the RTL is unchanged.

The two clocks are asynchronous, but they are not put in clock groups. Every crossing is named instead, so a crossing that is added later without a constraint shows up as a failing path between the clocks.

| crossing | exception |
|---|---|
| ref_gray and resume into u_lock.u_ref_sync and u_lock.u_flag_sync | max delay 4.0 ns ignoring clock latency, no hold check |
| fb_gray, lock, lol, hold and the track toggle into u_fb_sync and u_flag_sync | max delay 4.0 ns ignoring clock latency, no hold check |
| detect_en and lol_clear into u_detect_reset and u_lol_reset | max delay 4.0 ns ignoring clock latency, no hold check |
| applied window length, lock and unlock timers into the feedback domain | max delay 20 ns ignoring clock latency, no hold check |
| rst_n into every reset synchroniser | max delay 4.0 ns, no hold check |
| hold port, launched in one domain and checked against the other clock | false path |

The 4.0 ns bound is below one fb period, so a sampled Gray word is never more than one count from its source. The lock settings have a looser bound because they change only while the detector is held in reset (see the note on the lock settings crossing).

## Results

The figures below come from `make flow` on the routed and extracted layout, timed with the 5 % derate, run in this tree at 04:48 UTC on 23 December 2026 on the logic with the settle output. The sign-off bench (`signoff sim signoff/cuylo.toml flow --corner tt`) was not rerun on this logic.

| figure | slow | fast | worst | limit |
|---|---|---|---|---|
| setup slack (ns) | 0.253 | 2.812 | 0.253 | 0 at least |
| hold slack (ns) | 0.321 | 0.150 | 0.150 | 0 at least |
| route violations (DRC and antenna) | | | 0 | 0 |
| power at typical (mW) | | | 6.25 | 16 |

The worst setup path runs in the feedback domain from the watchdog's cycle count (u_lock.since_reference) into u_lock.hold. No slew, capacitance or fanout limit is violated at either corner.

The power is OpenSTA's report_power with the typical Liberty and the extracted parasitics, with both clocks at 20 ns (fb in lock at 800 MHz) and an input activity of 0.1 transitions per clock cycle at a duty of 0.5, which is OpenSTA's own default. It is over the plan's budget of 2 mW for the logic but, with the loop's analog power of 4.35 mW, well within the specification's 16 mW. The clock trees take 1.64 mW of the 6.25 mW.

The routed logic holds 5071 cells besides 1524 tap, 10731 fill and one antenna cell, with 771 flip-flops, 108 clock buffers and 285 timing-repair buffers. The design area is 53200 um2 at 46 % utilization. `make flow` took 51 minutes on two threads on a heavily loaded machine, of which detailed routing took 2314 s and global routing 487 s. The run recorded before this one took 9 min 35 s.

## Not run

The flow's `make lvs` fails as installed on sky130hd and is not run. Sign-off has no timing, DRC or LVS check of its own for the logic in this configuration (kind models), so the figures above are the flow's own. No IR drop analysis is made.
