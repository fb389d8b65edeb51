# Pump on the bias block at the crossings

## What failed

A variant of the pump testbench (commit b4abe45) took icp_ref and ib_cp from the bias block itself. It was run as a design run at the corners and crossings and then reverted, because with three corners and ten mismatch samples it added about 40 minutes of one thread to every CI run; the testbench in the tree feeds the pump as before. icp_ref sets the code currents, and ib_cp sets the dump buffer's tails and the cascode biases. At ss with the resistors and capacitors low, 125 C and 1.71 V, where the bias block's constant-gm outputs read 20.0 uA, the static phase error at code 0 and 1.20 V was 218.5 ps against the 150 ps of the specification's row. Code 1 read 163.6 ps at the same point, and every other code stayed under 150 ps.

## Cause

ib_cp is a constant-gm current, so it goes as 1/(mu R^2) and spreads 5.9 to 20.1 uA over the crossings (the note on the bias generator at the crossings). Both pairs of the dump buffer run from tails of twice ib_cp. The dump node's offset from vctrl at 1.20 V grows with ib_cp at 125 C and 1.71 V, as the table shows, and the charge that moves between the cascode drains and vctrl at every switch event grows with that offset (the note on the pump's dump buffer). The most likely mechanism is the one that the same note describes for the first buffer. The nfet pair's pfet mirror load needs more source-gate voltage at 40 uA, so the pair device on the diode side leaves saturation with its gate at 1.2 V. The buffer's inner nodes were not probed.

| run | ib_cp (uA) | dump less vctrl, code 0 at 1.20 V (mV) | static phase error, code 0 at 1.20 V (ps) |
|---|---|---|---|
| tt | 10.0 | -6.5 | +8.8 |
| ss (125 C, 1.71 V) | 10.6 | -10.6 | +71.2 |
| fast and hot (ff, 125 C, 1.71 V) | 18.0 | -16.3 | +110.6 |
| passives low (ss, res and cap low, 125 C, 1.71 V) | 20.0 | -31.8 | +218.5 |

The earlier testbench fed ib_cp from an ideal 10 uA source, and read 40.8 and 53.7 ps at these two crossings.

## Fix

None yet, so the miss is listed with the crossings. The pump's dump buffer must hold its offset with a tail current that moves by 3.4:1, or its tails must come from a current that does not, such as icp_ref (VDD/2 over R, 8.0 to 12.4 uA over the corners and 9.3 to 10.7 uA at the crossings). Neither change has been simulated.

## Testbench

The bias block runs with en high through 2 kOhm. Its other outputs (ib_vco, ib_wd, iwd_ref) go into diode nfets, as at the bias testbench. Zero-volt meters in icp_ref and ib_cp give the currents that the pump received, and the post-processing prints them as icp_ref_ua and ib_cp_ua. It fails when that line is missing, garbled or shows a current that is not positive, because a bias block that did not start would leave the pump unbiased without any other sign.

The bias block makes the testbench about twice as slow. At ff, on a machine loaded to about 13 runs on 8 cores, it took 6.2 minutes of CPU time (16 minutes of wall time), against 3.3 minutes (5 minutes) for the earlier testbench in the same conditions, which read 29.2 ps as in the sign-off run. The pump runs at three corners and for ten mismatch samples in every sign-off run, so this adds about 40 minutes of CPU time to it.

The measured cycles are unchanged. The static phase error is still taken from the second to fourth cycles after hold, while the pump recovers from hold (the note on the detector at the corner crossings), and how much that moves the figure has not been measured.

## Results

Schematic with estimated wire loads, run on 23 December 2026. The three corners and the two transistor crossings ran with `signoff sim signoff/cuylo.toml pump --corner X -j 1 --schematic --samples 0 --out build/runs/NAME`, adding `--at temp=-40 --at vdd=1.89` on ss and `--at temp=125 --at vdd=1.71` on ff. The passive crossings ran on the configuration in the note on the blocks at the corner crossings, with `--corner ss_rclow --at temp=125 --at vdd=1.71` and `--corner ff_rchigh --at temp=-40 --at vdd=1.89`. That configuration does not include the specification's limits, so static_phase_codes is read by hand there.

| run | icp_ref (uA) | ib_cp (uA) | spe_max_ps | worst point | mismatch_max_pct | icp_min_ua | icp_max_ua | rows |
|---|---|---|---|---|---|---|---|---|
| tt | 9.99 | 10.01 | 37.6 | code 7, 0.85 V | 0.98 | 6.39 | 25.59 | 6 met |
| ss | 8.00 | 10.64 | 71.2 | code 0, 1.20 V | 0.91 | 5.13 | 20.49 | 6 met |
| ff | 12.44 | 9.84 | 25.9 | code 0, 1.20 V | 1.05 | 7.98 | 31.82 | 6 met |
| slow and cold (ss, -40 C, 1.89 V) | 9.66 | 6.36 | 55.3 | code 7, 0.85 V | 1.49 | 6.02 | 25.38 | 6 met |
| fast and hot (ff, 125 C, 1.71 V) | 10.33 | 17.98 | 110.6 | code 0, 1.20 V | 1.73 | 6.78 | 25.80 | 6 met |
| passives low (ss, 125 C, 1.71 V) | 10.67 | 20.04 | 218.5 | code 0, 1.20 V | 3.27 | 6.87 | 27.13 | 5 met, static_phase_codes missed (by hand) |
| passives high (ff, -40 C, 1.89 V) | 9.34 | 5.92 | 36.3 | code 7, 0.85 V | 1.34 | 5.96 | 24.01 | 5 met, static_phase_codes met (by hand) |

At ss the code 0 current is 5.13 uA against the 5.0 uA of its row, because icp_ref is VDD/2 over the high resistor corner there (8.00 uA). The OTA holds the resistor's top at 0.854 V, and the output mirror runs at the same source-drain voltage as the reference branch (0.30 V), so none of the current is lost to headroom. The model bench already feeds its pump from the bias block, so its loop figures include these currents.

The mismatch row (ten samples at tt) has not been rerun with the bias block in the testbench.
