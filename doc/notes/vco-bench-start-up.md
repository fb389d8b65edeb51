# Oscillator bench: start-up in the measured periods

With the measurement moved to periods 3 to 9 to save time, the drift section read 806.5 MHz at 125 C and 1.71 V where a 70 ns scratch transient of the same point settles at 775 MHz, and the supply pushing came out at 1.9 % per 100 mV.

## Cause

The transient starts from the DC solution of a ring that does not oscillate, with vring near 1.67 V instead of its running level of about 1.3 V, and the first periods run fast while the supply node and the cascode settle. From period 3 the error was 1 %, from period 9 about 0.15 %, and a slower tail of 0.1 % remained after 50 ns.

## Fix

The benches set vring to 0.72 vdd as an initial condition, next to the kick on the ring nodes, and measure periods 5 to 11. In the same scratch point the frequency from period 6 on then stays within 0.05 % of its value at 58 ns.
