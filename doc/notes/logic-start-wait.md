# Start-up wait on a rerun and a second start

## What failed

Two faults of the sequencer concerned the time between a start and the band search.

A rerun (start with en already high) waited only 64 reference cycles, the time for the middle tap to settle. Two starts 40 ns apart from reset therefore began the band search 1.36 us after the second start, because en was already high when the second start reached the sequencer. That is less than the bias settling of 1.22 us at ss plus the oscillator's own start-up.

A restart after track_limit moved fine from 127 to 64 with nothing to speed up the oscillator's fixed-share filter. With a time constant of 35 us, 97 % of the 9 % step was still to come when the band search began, so both calibrations counted an oscillator that was still moving.

## Fix

Every start now raises settle, which bypasses the oscillator's filters, together with fine 64, and loads the start-up wait (START_WAIT_CYCLES, 100 reference cycles) whether en is high or not. settle falls on the edge on which the band search begins. The wait is counted from the later of en rising and settle rising, and every start reloads it.

## Check

The logic bench's two_starts case writes start twice, 40 ns apart, from reset. On the model with model/params/tt.json at tt (`python3 -m pytest tests/logic`, 23 December 2026), the band search began 2.06 us after the second start, against 2.0 us for the wait. The same case on tests/cases/logic_params.json gave the same time. The restart_after_track_limit case restarts from fine 127 and relocks at 800 MHz (see the bench guide for its figures).
