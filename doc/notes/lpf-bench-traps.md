# Loop filter testbench traps

## Tap voltages read with vctrl held
A first operating-point check read the low tap at 0.78 V instead of 0.55 V. The check held vctrl at 1.2 V with a voltage source while force selected the low tap, so the closed switch pulled the tap towards vctrl through the ladder's source resistance. The testbench now reads the taps at the end of each forcing transient with vctrl free.

## Vectors lost across reset
A running worst-case leakage kept in a control-block vector (`let worst = 0` before the loop) was gone after the next `op`, because each analysis makes a new current plot and the vector lived in the old one. The deck now writes each operating point to its own file with `wrdata`, and the post script takes the worst value.

## Holding vctrl for the ac run
With force = 0 nothing sets the DC level of vctrl. The ac run ties vctrl to 0.85 V through 1 GOhm, which changes the transimpedance by under 0.05 % above 10 kHz, the bottom of the fitted band.
