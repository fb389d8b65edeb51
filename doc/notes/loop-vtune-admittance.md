# Settling run on another filter

## What failed

The settling run's behavioural oscillator loaded vtune with 31 fF, the input of one 16 um converter. The transistor oscillator's converter is 256 um wide, and its input is more than ten times larger. The settling run therefore simulated a filter with a much smaller C3 than the transistor loop has, while the model fits C3 from the filter's transimpedance with the transistor oscillator attached. Part of model_error_pct came from that difference alone.

## Fix

The loop bench measures the oscillator's vtune admittance at the corner, in the band and at the tuning voltage that the loop uses, and the behavioural oscillator carries it. An AC run drives vtune from a voltage source with the bias block and the oscillator attached (settle low, fine code 64) and reads the current into vtune from 100 kHz to 10 MHz, which covers the loop's bandwidth and the pole of R3 and C3. A capacitance is fitted to that admittance in relative error, and the fitted oscillator loads vtune with it. The bench fails when the fitted capacitance misses any point by more than 2 %, or lies outside 10 fF to 10 pF.

The input is a capacitance to within a fraction of a percent. Its real part is below 0.5 % of its imaginary part up to 10 MHz, and its sign differs between tt and ss, so the stand-in carries no conductance. Between 20 and 100 MHz the reading at ss departs from a capacitance by up to 1.5 % (loop bench at ss on the schematic, 23 December, with the fit taken to 100 MHz), which is why the fit now stops at 10 MHz. Note that the AC run solves the oscillator at its operating point, where the ring does not oscillate. The converter's gate reaches the ring only through the header and cascode, so the ring's state should change the input little, but this has not been checked in a transient.

With the filter's own 0.26 pF and 4 fF of wiring from the analog top, vtune now carries about 0.68 pF in the settling run at tt, as it does in the transistor loop.

## Results

The capacitance comes from the runs named below on the schematic oscillator (23 December). C3 is the filter fit's value with the transistor oscillator attached, and the settling comparison is the settling part of model_error_pct, computed with the loop bench's own code from each run's files.

| corner | band, vtune | vtune input (fF) | fit (%) | C3 fit (pF) | settling comparison (%) | run |
|---|---|---|---|---|---|---|
| tt | 7, 0.887 V | 419.4 | 0.19 | 0.68 | 5.1 | `signoff sim signoff/cuylo.toml loop --corner tt --schematic` |
| ss | 5, 0.896 V | 413.1 | 1.48 | 1.10 | 5.6 | the same at ss, an earlier revision that fitted a series RC up to 100 MHz (7.4 Ohm) |

The note on model agreement gives 6.7 % at tt and 10.9 % at ss for the settling comparison with the 31 fF load, from runs on the blocks of 22 December.
