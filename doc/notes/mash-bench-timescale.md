# MASH bench clock precision

## What failed

The first cocotb run stopped before the first edge with "Unable to accurately represent 20(ns) with the simulator precision of 1e0".

## Cause

Icarus takes a precision of 1 s when the source has no timescale, and the cocotb clock refuses a period it cannot represent.

## Fix

The bench builds with a timescale of 1 ns / 1 ps, passed by the runner, so the RTL needs no timescale directive.
