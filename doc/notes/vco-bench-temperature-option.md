# Oscillator bench: error on the temperature option

The first runs of the drift section printed "bad type given for option temp" once for each temperature, and signoff voided the run, though the log shows each analysis at the intended temperature.

## Cause

The loop variable was called temp. `option temp=$temp` sets ngspice's own variable temp, so from the second use on `$temp` expands to the option's stored value, which ngspice reports as a string of the wrong type. An earlier version also wrote `option temp = $temp` with spaces, which fails the same way.

## Fix

The loop variable is called celsius and the line reads `option temp=$celsius`. The drift bench writes each temperature as a number.
