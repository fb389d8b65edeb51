# Linearity at ss, -40 C, 1.89 V: first attempt, a sink on the converter's source

## Change

A 5 uA sink was added on the source of the tuning converter (nfet_01v8_lvt, 32 um wide at L = 1 um), so that the converter carries a standing current at the bottom of the control window and stays out of weak inversion there.

## Run

A scratch transient sweep of one band of the schematic oscillator over the control window, read with the oscillator bench's linearity rule (worst local slope in the middle 60 % of the window against the slope between the 0.55 V and 1.15 V taps). The deck was not kept, and its figures are the ones recorded in the note on the converter's linearity when the oscillator's headers were reworked (committed on 22 December 2026).

## Figure

| point | band | linearity |
|---|---|---|
| tt, 27 C, 1.8 V | 5 | 4.1 % |
| ss, -40 C, 1.89 V | 3 | 9.8 % |
| ff, 125 C, 1.71 V | 0 | 9.5 %, span 16.4 % |

The row's limit is 6 % at ss, -40 C, 1.89 V, so the attempt misses it by 3.8 points. The sink pulled the converter's source so low that the converter could not saturate at the bottom of the window, and it was not kept.
