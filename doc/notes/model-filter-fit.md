# Model bench: five filter values from one transimpedance

## What failed

No run failed here. Before the fit was written, the transimpedance from the pump to vtune was found by algebra to be too little to fit R1, C1, C2, R3 and C3.

## Cause

That transimpedance is (1 + s R1 C1) / (s (a0 + a1 s + a2 s^2)), which fixes only four combinations of the five values. Different splits between C2 and C3 give the same curve.

## Fix

The bench drives vctrl with an AC current and records both v(vctrl) and v(vtune), with the oscillator attached to vtune. The fit matches the impedance at vctrl and the transimpedance to vtune together. It starts from the plan's sizes at three scales, keeps every value within a factor of ten of them, and refuses a result that misses either curve by more than 1 % anywhere from 10 kHz to 100 MHz. At tt the fit misses by 0.03 %, and C3 reads 0.291 pF, the 0.26 pF MIM plus the oscillator input and the wire loads. tests/test_linear.py checks that a doubled R1 moves R1 alone.

## The reworked oscillator's input near 100 MHz

### What failed

After the oscillator gained its 256 um lvt tuning converter, the sign-off run of the continuous integration refused the model bench at tt, ss and ff: the fit missed the data by 1.1 % (tt), 1.1 % (ss) and 1.9 % (ff), and every model row gave no value.

### Cause

The misfit sits at the top of the AC run only. At tt the transimpedance to vtune is matched within 0.06 % up to 10 MHz, 0.15 % at 25 MHz, 0.35 % at 50 MHz and 1.06 % at 100 MHz. The converter's gate is no longer a plain capacitance there: its gate and channel resistance add a pole that the five-element network cannot follow. C3 now reads 0.65 to 0.72 pF, the MIM plus the converter's gate.

### Fix

The fit takes the points up to half the reference frequency (25 MHz), above which the sampled loop does nothing, and keeps its 1 % bound. Over that band the same sign-off run's data fit within 0.14 % (tt), 0.07 % (ss) and 0.39 % (ff), with the same values to three figures. The AC run still goes to 100 MHz, and the reference-spur estimate still reads the measured transimpedance at 50 MHz directly. The drift bench fits its filter data the same way. tests/test_model_bench.py checks that a known network bent by 5 % above 25 MHz is recovered within 0.1 % and that the same data over the whole run is refused.
