# Model bench on the extracted oscillator

## What failed

Once the oscillator was simulated from its extraction (build/extracted/vco_merged.spice), the model bench stopped with "model bench failed: netlist has no subcircuit vco_stage" at tt, ss and ff. This was seen in the model bench of the continuous-integration sign-off run of 22 December (`.ci/run` on a clean clone) and again in `signoff sim signoff/cuylo.toml model --corner ss` on a copy with the filter fault of the faults note applied. The block measurements and the linear figures were printed first, but the bench then exited 1, so signoff took no value from any model row: bandwidth_min, bandwidth_max, phase_margin, cold_start, relock, false_unlock, unlock_flag, jitter, ref_spur and the two stretch rows.

## Cause

The jitter estimate (benches/noise.py) finds the ring from the schematic's hierarchy. It looks for the vco_stage instances inside vco to name the ring nodes, the node that gets the charge kicks and the ring supply, and it groups the device noise by instance into ring and header. The extraction is one flat vco subcircuit with no vco_stage or vco_bank cells, so the structure cannot be found.

## Fix

Not made yet. The jitter estimate needs the ring nodes and a grouping of the noise sources that holds on the flat extraction, for example from the net names that the layout labels in its top cell. Until then no model row has a figure, and no fault aimed at a model row can be shown to turn a passing row into a failing one.
