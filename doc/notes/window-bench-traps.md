# Window bench: traps

## Print step caps the time step

The first bench ran `tran 5p`. ngspice takes the print step as the largest time step when no maximum is given, so every run stepped at 5 ps or less and the whole bench took 8.5 minutes at tt with the stand-in bias. `tran 20p` with nine bisection steps brought it to about 4.5 minutes a corner through signoff. The two step sizes were not compared on the same circuit.

## Sentinel that a real level can hit

Each level read after a run starts at -1, so that a run that failed leaves a value the bench can count. The first test compared it with zero. The stand-in used by the tests drives late a few microvolts below ground, which counted as a failed run. The check is now against -0.5 V.

## Measure output becomes figures

`meas` in a .control block prints `name = value`, which signoff reads as a figure. The bench reads levels from the vectors instead (last point, or the minimum over a time window), so that only the intended figures are printed.
