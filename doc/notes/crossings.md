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

Every run added `-j 1 --samples 0`.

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

| crossing | spe_max_ps | mismatch_max_pct | icp_min_ua | icp_max_ua | rows |
|---|---|---|---|---|---|
| slow and cold | 51.54 | 1.03 | 6.359 | 26.77 | 6 met |
| fast and hot | 40.75 | 0.6811 | 6.849 | 26.07 | 6 met |
| passives low, ss | 53.69 | 0.6836 | 7.183 | 28.31 | 5 met |
| passives high, ff | 26.34 | 0.6186 | 6.089 | 24.48 | 5 met |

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

| crossing | ratio_errors | fmax_ok_mhz | power_mw | rows |
|---|---|---|---|---|
| slow and cold | 0 | 1600 | 0.3561 | 3 met |
| fast and hot | 0 | 2300 | 0.3202 | 3 met |
| passives low, ss | 0 | 1600 | 0.3063 | 3 met |
| passives high, ff | 0 | 2300 | 0.3614 | 3 met |

#### realign

| crossing | realign_error_ps | realign_delay_ps | rows |
|---|---|---|---|
| slow and cold | 1.54 | 144.2 | 2 met |
| fast and hot | 2501 | 80.99 | 1 met, missed: divider_realign_error |
| passives low, ss | 1.47 | 263.4 | 2 met |
| passives high, ff | 1.21 | 15.55 | 2 met |

#### vmon

| crossing | low_offset_mv | high_offset_mv | low_hysteresis_mv | high_hysteresis_mv | kick_fc | power_uw | level_errors | rows |
|---|---|---|---|---|---|---|---|---|
| slow and cold | 0.4194 | 0.1798 | 12.71 | 13.14 | 0.1806 | 7.09 | 0 | 16 met |
| fast and hot | 0.4677 | 0.711 | 11.02 | 11.76 | 0.2025 | 8.747 | 0 | 16 met |
| passives low, ss | 0.4374 | 0.5494 | 11.38 | 11.96 | 0.1759 | 7.873 | 0 | 16 met |
| passives high, ff | 0.2996 | 0.04817 | 12.61 | 13.05 | 0.2108 | 7.312 | 0 | 16 met |

#### pfd at the slow and cold and the fast and hot crossings

These two points come from the crossing rows of the pfd bench (`signoff sim signoff/cuylo.toml pfd --corner ss` and `--corner ff`), listed in full in the note on the detector at the corner crossings.

| crossing | reset_delay_ps | deadzone_gain | rows |
|---|---|---|---|
| slow and cold | 351.0 | 1.018 | met |
| fast and hot | 285.7 | 1.071 | met |

## Misses

| block | crossing | row | figure | limit | status |
|---|---|---|---|---|---|
| bias | every crossing | bias_ib_vco, bias_ib_cp, bias_ib_wd | 5.92 to 20.06 uA | 8.5 to 12.5 uA, the block's own row | reported; the window detector and the buffer bench's oscillator take these currents and met every row at every crossing |
| bias | passives low, ss | bias_power | 261 uW | 250 uW, the block's own row | reported |
| divider (realign bench) | fast and hot | divider_realign_error | 2501 ps | 30 ps | reported; at N = 22 the fourth event, whose next fb edge came 9.79 ns after realign, restarted 2420 ps early, while the other seven events read 80 to 82 ps |
| pfd | ss, -40 C, 1.71 V (a crossing row point, not one of the four crossings) | none, the dead-zone rows cover the two crossings | dead-zone gain 1.33 | 0.8 to 1.2 | reported, see the note on the detector at the corner crossings |

A fix for the realign miss (keepers that hold the divider's dynamic nodes through the park) reads 1.05 ps at the fast and hot crossing in design runs, and waits for the loop benches before it goes into the divider (the note on leakage during the park). The detector's dead-zone gain of 1.33 comes from the bench: it measures the charge at 0, +10 and -10 ps in the second to fourth cycles after hold is released, while the pump's net charge at 0 ps is still settling (2.33, 1.71, 1.55 fC, then 1.51 fC from the sixth cycle on, in a twenty-cycle design run at that point). Measured after eight cycles, the same point reads 1.02. The bench change waits with the divider's keepers for the next whole sign-off run. The pump and detector benches feed ib_cp from an ideal 10 uA source, so the pump has not been run with the bias block's 5.9 to 20.1 uA at the crossings. The bias block's own window of 8.5 to 12.5 uA was set from the three corners and a constant-gm current cannot hold it at the crossings (the note on the bias generator at the crossings).

The loop filter's off leakage reads 39 pA at both hot crossings, inside its own 100 pA row, as the first loop found.

## Rows kept

The detector's reset delay is a row at -40 and 125 C and 1.71 and 1.89 V on every process, and its dead-zone gain at both crossings. The monitor's figures are rows at the same four points on every process. The passive crossings are not rows, because a row cannot set res and cap apart from its corner.
