# Oscillator bench: temperature not applied in the drift section

The first run of the drift section printed "bad type given for option temp" three times, and the post script rejected the run.

## Cause

The control line read `option temp = $temp`. With spaces around the equals sign ngspice takes the value as a separate word and leaves the temperature unchanged.

## Fix

The deck and the drift bench write `option temp=VALUE` with no spaces. The bench's logs show no such error since, and the held frequency now changes with temperature.
