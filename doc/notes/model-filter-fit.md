# Model bench: five filter values from one transimpedance

## What failed

No run failed here. Before the fit was written, the transimpedance from the pump to vtune was found by algebra to be too little to fit R1, C1, C2, R3 and C3.

## Cause

That transimpedance is (1 + s R1 C1) / (s (a0 + a1 s + a2 s^2)), which fixes only four combinations of the five values. Different splits between C2 and C3 give the same curve.

## Fix

The bench drives vctrl with an AC current and records both v(vctrl) and v(vtune), with the oscillator attached to vtune. The fit matches the impedance at vctrl and the transimpedance to vtune together. It starts from the plan's sizes at three scales, keeps every value within a factor of ten of them, and refuses a result that misses either curve by more than 1 % anywhere from 10 kHz to 100 MHz. At tt the fit misses by 0.03 %, and C3 reads 0.291 pF, the 0.26 pF MIM plus the oscillator input and the wire loads. tests/test_linear.py checks that a doubled R1 moves R1 alone.
