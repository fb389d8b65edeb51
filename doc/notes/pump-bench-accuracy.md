# Pump testbench accuracy

## What failed

With a 50 ps print step and the default tolerances, the pump testbench gave a static phase error of -100 ps at ff, code 0 and 0.85 V, and jumped by tens of picoseconds between neighbouring codes. With a 2 ps step and reltol 1e-5 the same point gave -12.8 ps.

## Cause

At code 0 one picosecond of phase is only 6.5e-18 C, and the default charge tolerance (chgtol 1e-14 C) lets the time steps around the switch events grow until the integrated charge is off by tenths of a femtocoulomb.

## Fix

The pump deck sets chgtol=1e-17 with reltol 1e-3 and a 50 ps print step. Against the 2 ps reference the error is within about 6 ps at the two points compared (ff code 0 at 0.85 V, ss code 0 at 1.2 V), and a transient takes about 6 s. A 20 ps step with the same chgtol is within 1 ps and takes about twice as long. The pfd deck also sets chgtol=1e-17, because its dead-zone figure compares charges at 10 ps offsets.

Note that a `let` vector made in one plot is not visible after the next `op` or `tran` in a control loop, so a supply value read once must be kept in a `set` variable. A code sweep that quietly ran every code at code 0 was caught only because all eight currents came out identical.
