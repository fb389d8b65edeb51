# Control voltage monitor

The monitor tells the drift tracking whether vctrl has left the middle of the control window. It holds vlow high while vctrl is below 0.65 V and vhigh high while vctrl is above 1.05 V (both at 1.8 V), each with about 10 mV of hysteresis, and both low in between. The thresholds are fractions of VDD, like the pump current and the force taps, so the tracking keeps the same place in the window when the supply moves.

## How it works

A res_xhigh_po ladder of 1.8 MOhm from a pfet header sets four taps at 0.645, 0.655, 1.045 and 1.055 V (at 1.8 V). The ladder draws 1 uA. Its pieces are 1.41 um wide, so that resistor mismatch moves a tap by under 1 mV.

Each comparator is a differential pair with a current-mirror load, a common-source second stage and an inverter chain. vctrl drives the diode side of the mirror, so the drain under vctrl hardly moves when the comparator switches. The low comparator has a pfet_01v8_lvt pair, because its inputs sit near 0.62 V at 1.71 V. The high comparator has an nfet pair, because its inputs reach 1.1 V at 1.89 V, and pfet_01v8_lvt loads for headroom at 1.71 V. The output of each comparator selects its reference tap through two transmission gates: the upper tap while vlow is high and the lower tap while vhigh is high. This gives a hysteresis of VDD/180, set by a resistor ratio, and the reference node carries a 100 fF MIM capacitor against the switches' charge.

The bias is about 0.5 uA from a 2.5 MOhm res_xhigh_po into an nfet diode, mirrored to the tails and second stages. Equal keep-alive currents of a quarter unit on both sides of each mirror keep the diode nodes at their operating point while vctrl is far from a threshold. The bias block's outputs are all in use, so the monitor makes its own current and needs no accuracy from it.

When en is low, the ladder, the bias and both tails are off, every node under vctrl is held at a rail, and vlow and vhigh are low.

## Ports

| port | direction | meaning |
|---|---|---|
| vctrl | in | loop filter output, gate load only |
| en | in | enables the monitor, active high |
| vlow | out | vctrl below 0.65 V at 1.8 V, rail to rail, drives a synchroniser |
| vhigh | out | vctrl above 1.05 V at 1.8 V, rail to rail, drives a synchroniser |
| vdd, vss | supply | |

## Testbench

The `vmon` bench (benches/vmon.sp, post-processed by benches/vmon_post.py) drives vctrl from a PWL source through 2 kOhm and a 1.5 pF MIM like C2 of the loop filter, with a zero-volt source in series with the pin to read the current into it. Each output is loaded by the D inverter of a dfrtp_1 built from kit devices and 10 fF of wire. en rises at 1 us and falls at 136 us.

vctrl crosses each threshold at 2 mV/us in both directions, between holds at 0.50, 1.20 and 0.85 V (scaled with VDD) with en high, and at 0.50 and 1.20 V with en low. The post script finds the vctrl value at each output edge. A threshold is the centre of its two trip points and the hysteresis is their difference, so both include the comparator's delay at 2 mV/us, about 1 to 3 mV of hysteresis. More than one edge of an output during a ramp fails the run.

| figure | meaning | row |
|---|---|---|
| low_offset_mv, high_offset_mv | distance of the threshold from 0.65 V or 1.05 V scaled by VDD/1.8 | 15 mV at most, at the corners, the crossings and 20 mismatch samples at tt |
| low_hysteresis_mv, high_hysteresis_mv | rising less falling trip point | 5 to 15 mV |
| kick_fc | charge into vctrl over 2 us around each output edge, less that of the 2 us of ramp before it | 1 fC at most |
| leakage_pa | mean current into vctrl over each 1 us hold, enabled and disabled | 10 pA at most |
| power_uw | supply power enabled, worst hold | 20 uW at most |
| level_errors | holds where vlow or vhigh is off its rail | 0 |

The kit's device models carry no gate leakage, so the leakage figure shows only that no junction and no moving node sits under vctrl.

## Results

Schematic with estimated wire loads, from `signoff sim signoff/cuylo.toml vmon --corner X --samples 0` and, for the crossings, the same with `--at temp=-40,125 --at vdd=1.71,1.89`. The last column is the worst of the twelve points that the second command runs at the three processes.

| figure | tt | ss | ff | worst at -40 and 125 C, 1.71 and 1.89 V |
|---|---|---|---|---|
| low_v (V) | 0.6503 | 0.6179 | 0.6828 | |
| high_v (V) | 1.0498 | 0.9971 | 1.1023 | |
| low_offset_mv | 0.33 | 0.37 | 0.31 | 0.47 (ff, 125 C, 1.71 V) |
| high_offset_mv | 0.24 | 0.36 | 0.17 | 0.71 (ff, 125 C, 1.71 V) |
| low_hysteresis_mv | 12.1 | 11.8 | 12.3 | 11.0 to 13.0 |
| high_hysteresis_mv | 12.6 | 12.6 | 12.5 | 11.5 to 13.7 |
| kick_fc | 0.19 | 0.17 | 0.22 | 0.23 (ff, 125 C, 1.89 V) |
| leakage_pa | below 0.001 | below 0.001 | below 0.001 | below 0.001 |
| power_uw | 7.5 | 6.0 | 9.8 | 11.2 (ff, 125 C, 1.89 V) |
| level_errors | 0 | 0 | 0 | 0 |

With mismatch, 20 fixed-seed samples at tt (`signoff sim signoff/cuylo.toml vmon --corner tt --samples 20`) gave a low threshold sigma of 4.1 mV and a high threshold sigma of 2.2 mV. The worst offsets were 6.6 mV (low) and 3.5 mV (high), and every sample kept its levels.
