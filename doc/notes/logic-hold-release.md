# Logic: hold released on the falling reference edge

## What failed

In a scratch run of the logic bench's reference-loss case on the loop model (800 MHz, 20 us gap, tests/cases/logic_params.json), the first pump pulse after the divider restart pulled vtune down from 0.790 V to 0.629 V although the oscillator had drifted slow during the gap (794.3 MHz). late was set nine times in the first window, and the relock took 3.48 us.

## Cause

hold_loop, which releases hold after the loop closes and after a loss, is a flop on the falling edge of ref_clk, so hold drops half a cycle before the first reference edge that the detector is meant to compare. The model applies every output of the logic after the reference edge at which it was sampled, so it let that reference edge pass with hold still high and then took the feedback edge that followed it alone, which is a 20 ns down pulse. In the circuit the detector wakes up half a cycle earlier and sees the reference edge and its feedback edge as a pair.

## Fix

The logic keeps the falling-edge release. A model of it must apply a change of hold that it samples on a rising reference edge before that edge, because hold_loop changed on the falling edge before it. Releasing hold on the rising edge instead would race the reference edge in the circuit itself. In a scratch copy of the model changed that way, the same case gave no late flag after the restart and relocked in 2.88 us, with the window restart described in the logic design note.
