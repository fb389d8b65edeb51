# Bias testbench: trapezoidal ringing on the meter currents

## What failed
The first bias testbench read a settling time of 5 us at ff (never settled) on ib_vco, while icp_ref settled in under 1 us. The constant-gm outputs looked like a 2.5 % oscillation that decayed over microseconds.

## Cause
The oscillation had a period of exactly two time steps. It was trapezoidal-integration ringing in the current through the zero-volt meter in series with each diode load, not a circuit oscillation. The meter current includes the capacitive current of the load node, which trapezoidal integration lets ring after the fast start-up edge.

## Fix
The bias and loop filter testbenches set `.options method=gear`. With Gear integration the same deck read ib_vco at ff flat to five digits (9.9635 uA) from 2 us on. You should use Gear in any bench that judges a settling band on a branch current. Oscillator benches keep trapezoidal integration.
