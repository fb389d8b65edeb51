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

## Fix

None yet. The window of 8.5 to 12.5 uA is the block's own row and was set from the three corners. What matters is that every consumer of the constant-gm currents still works at the crossings: the window detector and the oscillator take them from this block in their benches, and their crossing runs are in the note on the blocks at the corner crossings.
