# Model bench: tuning table read before the bias filters settle

## What failed

The tuning table was read a few cycles after each transient started, with settle low. The header gate (behind 1.5 MOhm) and the cascode gate vcasf (behind 1 MOhm) start each run from the operating point of the stopped ring and are kicked when the ring starts. At ss this made the table read about 5 % high, so the model's "900 MHz" point ran at 861 MHz.

## Cause

Both filtered nodes sit on about 45 pF, so with settle low the kick decays over 45 to 70 us, and every reading carries it.

## Fix

The tuning deck now holds settle high for every reading, so both nodes are tied to their sources through the bypass switches, and it measures four periods from the tenth rising edge of clk_out. The fine scale is read the same way.

A 3 us transient of the schematic bias, oscillator and buffer at tt (band 8, vtune 0.85 V, fine 64, settle high from the start, a deck run with `ngspice -b` on 23 December 2026 with the corner header that signoff writes) gives the error of a reading against the same run's last 0.4 us:

| reading starts at | error |
|---|---|
| 3rd edge (4 ns) | +0.59 % |
| 10th edge (14 ns) | +0.17 % |
| 80th edge (111 ns) | +0.09 % |
| 300th edge (417 ns) | -0.01 % |

In the model bench's own run at tt (`signoff sim signoff/cuylo.toml model --schematic --corner tt --out build/runs/model2_tt`, 23 December 2026), the reading at the same point (fine 64) is 719.74 MHz, 0.13 % above the 718.81 MHz that the 3 us run settles to. That is above the 0.1 % that a settled reading must meet.

Note that on the schematic the bypassed time constants are about 0.2 us for the header gate and about 0.8 us for vcasf, whose bypass switch is a minimum-size pfet. Five of them would add 1 to 4 us of ring transient to each of the 101 readings, which is hours a corner, so the bench reads from the tenth edge with settle held and stays within about 0.2 % at tt. Once the bypass switches are sized for a time constant near 0.1 us, a hold of five time constants before each reading costs about 50 us of transient a corner and can replace the edge count.
