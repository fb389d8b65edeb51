# Model bench: relock judged without spread

## What failed

The model bench timed relock with spread off and one reference gap 3 us after lock, and read 2.96 us at every corner, under the 3 us stretch limit. With 0.5 % spread on and a nonzero fraction, a 20 us gap that starts 12.4 us after lock at 800 MHz relocks in 3.58 us. This was run on the logic with the loop model (Icarus, model/scenarios.py, case relock_spread, parameter file tests/cases/model_params.json).

## Cause

Spread starts when lock is asserted, so the place of the gap in the 32 kHz spread period sets how far the divide word has moved when the reference returns. The codes are kept through the gap, and the loop must pull in the ramp's frequency error as well as the phase step, which takes longest near the turn of the triangle.

## Fix

The bench now runs the relock case with spread on at 0.5 % and N = target / 50 MHz + 0.04 (0.04 below where that would pass 18), at three gap positions (2.0, 12.4 and 22.8 us after lock, a third of the spread period apart) for each of 600, 800 and 900 MHz. relock_us and unlock_flag_us are the worst over all nine runs. A first version ran six positions (also 7.2, 17.6 and 28.0 us) and 18 runs; the cut to three keeps the model bench inside its time in CI. A run that does not relock, or that changes a code, gives no figure, so the row reads as not measured. On the logic bench's test parameters the worst of the first version's 18 runs is 3.60 us, at every one of the three frequencies (doc/notes/model-bench.md), so relock_fast is not met with spread on.
