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

## How the start in lock is established

Because the reference edge after the restart is placed at the fb edge that the restart run measured, the offset at that edge is near zero by construction. It shows only that the two runs agree up to the restart, and you should not read it as evidence of lock. The evidence is the two edges that follow. The detector has been released by then, and fb reaches those edges on time only when the oscillator runs at 800 MHz with vctrl and vtune preset at the tuning voltage. That voltage comes from the settled tuning runs (see the note on settled tuning), while the transistor run holds settle low, as in normal operation, and starts its ring supply at the running level that the tuning run at that voltage measured. A frequency error of 0.1 % moves fb by 20 ps a reference period.

The bench prints the offsets at all three edges, and offset_restart_edge_ps gives the first. offset_before_step_ps is the worst of the three, and the run is refused when it lies outside 300 ps.

## Correction after the step

The 1 ns step makes fb lead, so the loop must lower vctrl and lengthen the feedback period. The bench compares the change of vctrl (its mean over the last of the ten reference periods less its mean over the period before the step) with the change that the linear model predicts at the same edges. The model is built from the same run's pump current, filter fit and Kvco, as for model_error_pct. correction_ratio is the measured change over the predicted one, and it must be at least 0.25, with fb slowed as well. A change of the right sign but much smaller than the model's, such as a pump at a fraction of its current would give, fails.

## Results

The loop bench at tt on the schematic oscillator (`signoff sim signoff/cuylo.toml loop --corner tt --schematic`, 23 December) reached signoff's time limit in its transistor run. Its transistor deck was then run alone with ngspice in the same folder, and the figures below were computed from the run's files with the bench's own functions.

| corner | restart shift (ps) | offsets at the three edges (ps) | offset_before_step_ps | vctrl change (mV) | model's change (mV) | correction_ratio |
|---|---|---|---|---|---|---|
| tt | 22.5 | 0.6, 14.2, 26.7 | 26.7 | -6.83 | -7.62 | 0.90 |

The two edges after the restart edge drift by about 13 ps a period, which is worth 0.07 % of frequency. No transistor run at ss has finished with this revision.
