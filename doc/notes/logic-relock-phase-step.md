# Logic: late flags on the restart after a reference loss

## What failed

After a 20 us loss of reference in fractional mode with 0.5 % spread, the first lock window after the divider restart often caught late, so lock came one window (0.64 us) later. The runs were scratch runs of the logic bench's reference-loss case on the loop model (tests/cases/logic_params.json, tt), at 11 targets from 602 to 898 MHz. With the modulator left running through the loss, 6 of the 11 targets lost a window and relocked in 3.48 to 3.52 us, the others in 2.86 to 2.88 us.

## Cause

The restart sets the feedback phase to zero at an arbitrary point of the modulator's sequence, whose accumulated phase swings by up to two oscillator periods each way. The step between the two can reach four periods, over 6 ns at 600 MHz, which is beyond the default window bound. Clearing the modulator on the restart edge only moved the problem, because its output is zero for the first cycles while its pipeline fills, which is a phase step of up to four periods of its own (4 of the 11 targets lost a window).

## Fix

On a restart after a loss, the sequencer clears the modulator for one cycle and raises realign two cycles after enabling it again, so that the divider's first ratio comes from a full pipeline. The same sweep then lost a window at 2 of the 11 targets (627.9 and 752.2 MHz, one late flag each, 3.6 us) and relocked in 2.94 to 2.96 us at the others. Leads of 1 and 3 to 8 cycles lost a window at 1 to 7 targets. A lead of 5 lost it at one target only, but put every relock at 3.00 us or more. The step that remains is the modulator's own swing of two periods with the oscillator's frequency error after the hold, and removing it would need the restart timed from the modulator's state.
