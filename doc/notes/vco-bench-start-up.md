# Oscillator bench: start-up in the measured periods

With the measurement moved to periods 3 to 9 to save time, the drift section read 806.5 MHz at 125 C and 1.71 V where a 70 ns scratch transient of the same point settles at 775 MHz, and the supply pushing came out at 1.9 % per 100 mV.

## Cause

The transient starts from the DC solution of a ring that does not oscillate, with vring near 1.67 V instead of its running level of about 1.3 V, and the first periods run fast while the supply node and the cascode settle. From period 3 the error was 1 %, from period 9 about 0.15 %, and a slower tail of 0.1 % remained after 50 ns.

## Fix

The benches set vring to 0.72 vdd as an initial condition, next to the kick on the ring nodes, and measure periods 5 to 11. In the same scratch point the frequency from period 6 on then stays within 0.05 % of its value at 58 ns.

## Settled readings

A reading taken a few cycles after the transient starts still carries the start-up charge of the filtered gates (0.2 to 1 % low, design review R28). The planned fix holds settle high for five bypassed time constants and reads the frequency with settle still high, because the filter resistors then carry no DC current and the bypassed gates sit at their settled voltage. The oscillator bench does not do this yet. On the present schematic the bypassed time constant is about 0.33 us at tt (the fine step in the note Oscillator start-up bench), so the hold would add about 1.7 us of ring transient to each of the bench's 158 points. The bench keeps its readings at periods 5 to 11 until the bypass switches are resized.

In the start-up runs' fine run at tt, started from the operating point with settle high, the frequency read 776.63 MHz over the first 0.1 us and settled at 777.34 MHz, so a reading at the start of that run is 0.09 % low.
