# Model bench: bias start-up run refused for ringing

## What failed

The first bias start-up and force run at tt stopped with "a signal is still moving at the end of the settling run". The meter currents of the constant-gm outputs alternated by 2.4 % from one time point to the next over the last 0.5 us.

## Cause

This is the trapezoidal ringing on meter currents that the bias bench met first. The deck had been written with the oscillator decks' trapezoidal integration.

## Fix

The start-up and force deck uses Gear integration. At tt it reads a bias settling time of 0.94 us, the bias bench's figure, and a force time constant of 186 ns.
