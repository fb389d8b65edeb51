# Model bench: spur read 35 dB high from a resampled current

## What failed

The first version of the spur measurement at tt read a 50 MHz pump current of 0.221 uA and a reference spur of -65.6 dBc. The known-answer test of a 1 fC pulse every 20 ns, which must read 2Q/T = 0.1 uA, read 0.110 uA.

## Cause

The Fourier component was taken on a uniform grid of 200 points a reference period (100 ps), interpolated from the simulator's output. The pump's pulses are a few hundred picoseconds wide with edges of a few picoseconds, so the resampled record missed or doubled parts of each pulse. With the net charge near zero at the balancing offset, that error was far larger than the true component.

## Fix

model/spur.py fits the tone and a straight line to the simulator's own time points, each weighted by its share of time, which is the continuous least-squares fit. The pulse test reads 0.100 uA, and the same tt record reads 3.7 nA and about -101 dBc.
