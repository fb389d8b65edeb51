# Drift bench: monitor thresholds from DC sweeps

The drift bench first read the drift monitor's thresholds at each moved point from DC sweeps of vctrl, up and then down, with the monitor's outputs loaded by gates. At tt the first point returned a low threshold that tripped at 0.413 V going up and 1.248 V going down, and the six points took over five minutes of gmin stepping.

## Cause

The monitor's hysteresis comes from its outputs switching the reference taps, so each comparator is a latch at its trip point, and a DC sweep through a latch converges poorly and can land on the wrong branch.

## Fix

The bench uses 0.65 V and 1.05 V scaled by VDD / 1.8. The monitor's own bench, which ramps vctrl in a transient at 2 mV/us, finds its thresholds within 0.71 mV of these at every corner and crossing (see the monitor's design note), so the bench reads no thresholds of its own.
