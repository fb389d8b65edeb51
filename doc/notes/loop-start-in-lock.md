# Transistor run started out of lock

## What failed

The transistor run must start in lock, with the feedback edge within the 300 ps lock bound of the reference before its 1 ns step. At tt the first feedback edge after the divider's restart trailed the reference by 358 ps, so the step landed on a loop that was still pulling in (loop bench at tt, 21 December).

## Cause

realign restarts the divider on the third reference edge, and the next fb edge comes N clock periods later plus the divider's restart delay. That delay is the release latency of the clock gate, the wait for the next clk edge (anything up to one 1.25 ns clk period, because the ring's phase at the restart is arbitrary) and the clk-to-fb delay of the chain (429 ps at tt). The reference grid knows none of these.

## Fix

The transistor run is now two runs on the same deck. The restart run stops one reference period after the restart and measures where the restarted fb edge lands against the measured reference edge. The run in lock then moves every reference edge from that one onwards by the same amount, so the first edge that the detector compares after hold is released already lines up with fb. The reference keeps its 50 MHz period and real edges. Only the phase of the edges after the restart changes, and the detector is held in reset across that edge. The step follows three edges in lock.

The bench prints the worst offset of those three edges as offset_before_step_ps and refuses the run when it lies outside 300 ps. The restart run matches the run in lock up to the restart, because both decks hold the same sources until then.

| corner | restart shift (ps) | offset_before_step_ps | run |
|---|---|---|---|
| tt | 87.4 | 28.7 | loop bench, `signoff sim signoff/cuylo.toml loop --corner tt,ss,ff -j 3`, with the fine code and the drift monitor |
| ss | 350.4 | 30.3 | same run, figures computed from its files (see the note on model agreement) |
| ff | -205.5 | 30.1 | same run |

A first version shifted the reference by the distance from the reference grid instead of the measured reference edge, and the offset before the step then read -80 ps at ff, the delay of the reference through its 2 kOhm source.
