# Bring-up: stale status after a reference loss

## What failed

In the first runs of the relock_restart script, the first STATUS read after a 20 us loss of reference returned 0x0001 (lock set, lol clear) while the lol pin was high and the loop was held open. The run was the bring-up script on the loop model at tt with the Verilated logic. A driver that took that word as a relock would have reported lock at once and never restarted the calibration. The driver of that run escaped only because its next read came three reference periods later, by which time STATUS was correct.

## Cause

lock and lol reach STATUS through a two-flop synchroniser clocked by ref_clk. While the reference is missing those flops keep the values from before the gap. The read that the bus held through the gap completes on the second returning edge, so it samples the synchroniser after one edge at most.

## Fix

`cuylo_recover` now drops the word of that first read and waits `flag_delay_ns` (100 ns, five reference periods) before it polls for lock. If you write your own recovery, discard every STATUS word read within two reference periods of the reference returning.
