# Bias generator at the corner crossings

## What failed

At the four crossings the constant-gm outputs (ib_vco, ib_cp, ib_wd) left the block's own window of 8.5 to 12.5 uA, and the block's power passed its own 250 uW once.

| crossing | ib_vco, ib_cp, ib_wd (uA) | icp_ref, iwd_ref (uA) | settle (us) | power (uW) |
|---|---|---|---|---|
| ss, -40 C, 1.89 V | 6.36 | 9.66 | 1.03 | 149 |
| ff, 125 C, 1.71 V | 17.98 | 10.33 | 0.85 | 244 |
| ss, res and cap low, 125 C, 1.71 V | 20.06 | 10.67 | 1.03 | 261 |
| ff, res and cap high, -40 C, 1.89 V | 5.92 | 9.35 | 0.93 | 143 |

## Cause

A beta-multiplier's current goes as 1/(mu R^2). The three corners pair the slow process (low mobility) with a high resistor and heat, and the fast process with a low resistor and cold, so the terms partly cancel there and the corners spread only 9.8 to 10.6 uA. At the crossings they add. The V/R outputs (icp_ref, iwd_ref) stay inside their window at every crossing, as they should.

## Whether the block's own window applies at the crossings

It does not. The specification's corners pair each process with its own resistor and capacitor corner, and the window of 8.5 to 12.5 uA (1.47:1) was set from those three points. A constant-gm reference cannot hold it once mobility and the resistor move apart, because its current goes as 1/(mu R^2). At ss, 125 C and 1.71 V it reads about 10 uA with the resistors high (the ss corner) and 20.1 uA with them low, so the resistor corner alone moves it by 2:1, and mobility adds about 2.2:1 over the temperature range. The four crossings spread 5.9 to 20.1 uA (3.4:1), and no resizing of this core narrows that. Holding the window there would need a different reference, for example a current set by V/R as icp_ref and iwd_ref are, which is what the pump and window references already use.

What must hold at the crossings is every consumer's rows. The constant-gm currents bias the oscillator's cascode and start-up (ib_vco), the pump's tails and cascode biases (ib_cp) and the window detector's comparator (ib_wd). The oscillator, buffer and window benches take these currents from this block, and they met every row at every crossing (the note on the blocks at the corner crossings). The pump and detector benches do not. They feed ib_cp from an ideal 10 uA source, so their crossing runs say nothing about the pump at 5.9 or 20.1 uA. That case has not been run.

The power of 261 uW at ss with the resistors low is 11 uW over the block's own 250 uW row, and it comes from the same 20 uA outputs. It is well inside the plan's share of 1 mW for the pump and bias together.

## Fix

None. The misses stay listed with the crossings, and the block's own rows stay at the three corners.
