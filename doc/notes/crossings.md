# Blocks at the corner crossings

Each block's shortest bench was run once, outside CI, at the four crossings that the specification's ranges allow. The three corners pair the slow process with the hot, low-supply end and the fast process with the cold, high-supply end, and the crossings take the other ends.

| crossing | process | temperature | supply | res and cap |
|---|---|---|---|---|
| slow and cold | ss | -40 C | 1.89 V | high |
| fast and hot | ff | 125 C | 1.71 V | low |
| passives against a slow process | ss | 125 C | 1.71 V | low |
| passives against a fast process | ff | -40 C | 1.89 V | high |

Every figure comes from the schematic with estimated wire loads. The oscillator's own crossings are in the oscillator's notes.

## How to run them

The first two crossings run on the project's configuration:

    signoff sim signoff/cuylo.toml BENCH --corner ss --at temp=-40 --at vdd=1.89
    signoff sim signoff/cuylo.toml BENCH --corner ff --at temp=125 --at vdd=1.71

`--at` sets only the temperature, the supply or a deck parameter, and `--at res=low` is refused because no deck uses a `{res}` parameter. The res and cap corners follow the `[[corner]]` entries, so the passive crossings need a configuration with corners of their own. It must stay out of signoff/, because CI runs every configuration there. The runs below used this one, saved as passives.toml outside the project and run from the project root as `signoff sim passives.toml BENCH --corner ss_rclow --at temp=125 --at vdd=1.71` and `--corner ff_rchigh --at temp=-40 --at vdd=1.89`:

```toml
kind = "models"
kit = "sky130"
include = [
  "signoff/parts/bias.toml",
  "signoff/parts/pump.toml",
  "signoff/parts/vco.toml",
  "signoff/parts/window.toml",
  "signoff/parts/divider.toml",
  "signoff/parts/vmon.toml",
]

[models]
no_liberty = "passive corners against the transistor corners"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "ss"
process = "ss"
vdd = 1.71
temp = 125
res = "high"
cap = "high"

[[corner]]
name = "ff"
process = "ff"
vdd = 1.89
temp = -40
res = "low"
cap = "low"

[[corner]]
name = "ss_rclow"
process = "ss"
vdd = 1.71
temp = 125
res = "low"
cap = "low"

[[corner]]
name = "ff_rchigh"
process = "ff"
vdd = 1.89
temp = -40
res = "high"
cap = "high"

[library]
cells = ["bias", "pfd", "cp", "lpf", "vco", "vcobuf", "div23", "divider", "window", "vmon"]
schematic = "circuits/{cell}.spice"
```

Every run added `-j 1 --samples 0`, and the runs of 23 December also added `--schematic`.

## Results

Each table lists the run's own figures and how many of the bench's rows it met. The crossing names follow the table above (passives low, ss is the ss process with res and cap low). The divider and realign runs used the divider as committed when they started. The buffer runs used the oscillator as it stood before its header filter was raised to 1.5 MOhm. The passive runs did not include the limits file, so the pump's static phase row (150 ps) is read from spe_max_ps by hand there.

#### bias

| crossing | ib_vco_ua | icp_ref_ua | settle_us | power_uw | rows |
|---|---|---|---|---|---|
| slow and cold | 6.363 | 9.662 | 1.027 | 148.8 | 6 met, missed: bias_ib_vco, bias_ib_cp, bias_ib_wd |
| fast and hot | 17.98 | 10.33 | 0.8471 | 243.9 | 6 met, missed: bias_ib_vco, bias_ib_cp, bias_ib_wd |
| passives low, ss | 20.06 | 10.67 | 1.028 | 260.9 | 5 met, missed: bias_ib_vco, bias_ib_cp, bias_ib_wd, bias_power |
| passives high, ff | 5.923 | 9.347 | 0.9264 | 143.3 | 6 met, missed: bias_ib_vco, bias_ib_cp, bias_ib_wd |

#### pfd

| crossing | reset_delay_ps | deadzone_gain | rows |
|---|---|---|---|
| passives low, ss | 339 | 1.037 | 7 met |
| passives high, ff | 306.1 | 1.045 | 7 met |

#### pump

These pump runs used a variant of the pump testbench that takes icp_ref and ib_cp from the bias block (the note on the pump on the bias block at the crossings), run on 23 December 2026. The testbench in the tree, which CI runs at the three corners, feeds the pump from its own 10 uA sources.

| crossing | icp_ref_ua | ib_cp_ua | spe_max_ps | mismatch_max_pct | icp_min_ua | icp_max_ua | rows |
|---|---|---|---|---|---|---|---|
| slow and cold | 9.66 | 6.36 | 55.28 | 1.49 | 6.022 | 25.38 | 6 met |
| fast and hot | 10.33 | 17.98 | 110.6 | 1.73 | 6.776 | 25.80 | 6 met |
| passives low, ss | 10.67 | 20.04 | 218.5 | 3.27 | 6.865 | 27.13 | 5 met, static_phase_codes missed |
| passives high, ff | 9.34 | 5.92 | 36.29 | 1.34 | 5.959 | 24.01 | 5 met, and static_phase_codes met |

With the earlier testbench, which fed ib_cp from an ideal 10 uA source and icp_ref from a stand-in, the static phase error read 51.54, 40.75, 53.69 and 26.34 ps at the same four crossings.

#### lpf

| crossing | zero_khz | p2_mhz | off_leak_pa | tap_mid_pct | force_settle_us | rows |
|---|---|---|---|---|---|---|
| slow and cold | 91.25 | 2.716 | 5.687 | 47.14 | 1.574 | 8 met |
| fast and hot | 136.3 | 4.086 | 39.46 | 47.19 | 0.66 | 8 met |
| passives low, ss | 140.7 | 4.221 | 38.98 | 47.14 | 0.8456 | 8 met |
| passives high, ff | 88.41 | 2.629 | 5.991 | 47.15 | 1.024 | 8 met |

#### window

| crossing | bound1_ns | missed | false_sets | clear_failures | rows |
|---|---|---|---|---|---|
| slow and cold | 5.737 | 0 | 0 | 0 | 5 met |
| fast and hot | 4.309 | 0 | 0 | 0 | 5 met |
| passives low, ss | 4.163 | 0 | 0 | 0 | 5 met |
| passives high, ff | 5.909 | 0 | 0 | 0 | 5 met |

#### vcobuf

| crossing | duty_min_pct | duty_max_pct | rows |
|---|---|---|---|
| slow and cold | 48.98 | 49.28 | 3 met |
| fast and hot | 50.33 | 50.58 | 3 met |
| passives low, ss | 50.17 | 50.55 | 3 met |
| passives high, ff | 49.27 | 49.78 | 3 met |

#### divider

These runs are from the divider before its keepers, and they were not rerun with them.

| crossing | ratio_errors | fmax_ok_mhz | power_mw | rows |
|---|---|---|---|---|
| slow and cold | 0 | 1600 | 0.3561 | 3 met |
| fast and hot | 0 | 2300 | 0.3202 | 3 met |
| passives low, ss | 0 | 1600 | 0.3063 | 3 met |
| passives high, ff | 0 | 2300 | 0.3614 | 3 met |

#### realign

The divider has weak keepers on its dynamic nodes (the note on leakage during the park). The two transistor crossings were rerun with them on 23 December 2026. The passive crossings are from the divider before the keepers and were not rerun.

| crossing | realign_error_ps | realign_delay_ps | rows |
|---|---|---|---|
| slow and cold | 1.44 | 194.3 | 2 met |
| fast and hot | 1.05 | 119.3 | 2 met |
| passives low, ss, before the keepers | 1.47 | 263.4 | 2 met |
| passives high, ff, before the keepers | 1.21 | 15.55 | 2 met |

Before the keepers the fast and hot crossing read 2501 ps, which was the miss that the keepers mend.

#### vmon

| crossing | low_offset_mv | high_offset_mv | low_hysteresis_mv | high_hysteresis_mv | kick_fc | power_uw | level_errors | rows |
|---|---|---|---|---|---|---|---|---|
| slow and cold | 0.4194 | 0.1798 | 12.71 | 13.14 | 0.1806 | 7.09 | 0 | 16 met |
| fast and hot | 0.4677 | 0.711 | 11.02 | 11.76 | 0.2025 | 8.747 | 0 | 16 met |
| passives low, ss | 0.4374 | 0.5494 | 11.38 | 11.96 | 0.1759 | 7.873 | 0 | 16 met |
| passives high, ff | 0.2996 | 0.04817 | 12.61 | 13.05 | 0.2108 | 7.312 | 0 | 16 met |

#### pfd at the slow and cold and the fast and hot crossings

These two points come from the crossing rows of the pfd bench (`signoff sim signoff/cuylo.toml pfd --corner ss` and `--corner ff`), listed in full in the note on the detector at the corner crossings. The slow and cold point was rerun on 23 December 2026 and read 350.9 ps and 1.018. The fast and hot point was not rerun.

| crossing | reset_delay_ps | deadzone_gain | rows |
|---|---|---|---|
| slow and cold | 351.0 | 1.018 | met |
| fast and hot | 285.7 | 1.071 | met |

## Misses

| block | crossing | row | figure | limit | status |
|---|---|---|---|---|---|
| bias | every crossing | bias_ib_vco, bias_ib_cp, bias_ib_wd | 5.92 to 20.06 uA | 8.5 to 12.5 uA, the block's own row | listed; the window was set from the three corners, and a constant-gm current cannot hold it when the passives move against the process (the note on the bias generator at the crossings) |
| bias | passives low, ss | bias_power | 261 uW | 250 uW, the block's own row | listed, from the same 20 uA outputs |
| pump | passives low, ss | static_phase_codes | 218.5 ps at code 0 and 1.20 V (163.6 ps at code 1) | 150 ps, the specification's | listed; the bias block's ib_cp reads 20.0 uA there, and the dump buffer, whose tails are twice ib_cp, sits 32 mV below vctrl at 1.20 V (the note on the pump on the bias block at the crossings) |

The realign miss at the fast and hot crossing (2501 ps) was mended with keepers in the divider, and the error reads 1.05 ps there. The detector's dead-zone gain of 1.33 at ss, -40 C, 1.71 V came from the bench measuring while the pump was still recovering from hold, and it reads 1.018 with the measured cycles moved later (the note on the detector at the corner crossings). Neither change has been run at the passive crossings.

The loop filter's off leakage reads 39 pA at both hot crossings, inside its own 100 pA row, as the first loop found.

## What stays open

The bias block's constant-gm outputs (ib_vco, ib_cp, ib_wd) follow 1/(mu R^2), so they leave the block's own window of 8.5 to 12.5 uA at every crossing, from 5.9 uA with the resistors high and the process fast to 20.1 uA with the resistors low and the process slow. The window was set from the three corners, where mobility and resistance partly cancel, and no sizing of this core holds it at the crossings (the note on the bias generator at the crossings). The oscillator, buffer and window detector met their rows on these currents. The pump does not. Its dump buffer drifts from vctrl at 1.20 V when ib_cp reaches 18 to 20 uA at 125 C and 1.71 V, so the static phase error reads 110.6 ps at the fast and hot crossing and 218.5 ps, over the 150 ps row, at the passive crossing with the resistors low. The fix belongs to the pump's dump buffer or to the current that feeds its tails, and it has not been made.

Some runs are still to be made. The divider testbench has not been run at the crossings with the keepers, and the realign and detector testbenches have not been run at the passive crossings since their changes. The detector testbench still feeds the pump from a stand-in for the bias block, and the pump's mismatch row (ten samples at tt) has not been rerun with the bias block.

## Rows kept

The detector's reset delay is a row at -40 and 125 C and 1.71 and 1.89 V on every process, and its dead-zone gain at both crossings. The monitor's figures are rows at the same four points on every process. The passive crossings are not rows, because a row cannot set res and cap apart from its corner.
