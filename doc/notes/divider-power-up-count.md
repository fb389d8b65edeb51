# Divider: the power-up count differs by corner

## What failed
The counting runs were to stop once every ratio had been counted, on the assumption from the tt waveforms that fb rises once during the power-up count and then runs one period per ratio. A stop time that judges exactly one period per ratio would have failed at ss with fewer judged periods than ratios.

## Cause
Short decks of 60 clocks with the counting testbench's stimulus (schematic, at the top rate, 600 MHz and 800 MHz at ss and ff) show a different power-up at each corner. At tt (the full runs at 1900 and 600 MHz) fb rises at 9.1 and 6.3 clocks and ends the power-up count at 24.1 and 21.3 clocks. At ff it rises at 3.3 to 4.0 clocks and ends the count at 26.3 to 27.0 clocks. At ss it first rises at 24.4 to 25.2 clocks, at the end of the power-up count, with no rise before it. The counting testbench skips a fixed number of periods (the warm-up plus one), so at ss the skipped periods reach one ratio further into the sequence. By these edges the first ratio after the warm-up (22 at the top rate, 8 at 600 MHz and 18 in the walk) is not judged at ss, and the periods that repeat the last ratio made up the count. No full ss run was read to confirm it.

## Fix
The stop time allows 32 clocks for the power-up count, every ratio once, a second period at the last ratio and four clocks for fb's delay behind clk, so every corner judges as many periods as there are ratios. The skip is still fixed. Deriving it from the waveform (the first period that holds the first ratio after the warm-up) would judge the first ratio at ss too. That change has not been simulated at ss.
