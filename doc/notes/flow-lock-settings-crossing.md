# Flow: lock settings over the crossing bound

## What failed

The first constraints bounded every path from ref_clk into the feedback domain by 4.0 ns, below one fb period at 210 MHz. In OpenSTA on the synthesised netlist at the slow corner, before placement, the path from the applied window length (u_sequencer.applied_window_length) through the window compare into u_lock.good took 5.23 ns against that bound.

## Cause

The applied window length and the lock and unlock timer settings are registers of the reference domain that the lock detector reads without a synchroniser. Their compare logic is sized for the detector, not for a crossing bound. The bound of one fb period only matters for the Gray count words, which can change on every source edge.

## Fix

The settings change only on the start write, on the edge where detect_en falls, and the detector stays in reset until loop closure thousands of reference cycles later. The constraints now bound these paths by one reference period (20 ns) and keep the 4.0 ns bound on the synchroniser first stages. The routed logic meets both at the slow and fast corners.
