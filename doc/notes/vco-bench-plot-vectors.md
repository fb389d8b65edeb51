# Oscillator bench: adaptive time step silently lost

The oscillator bench adapts the stop time and the maximum time step of each transient to the band's frequency. In the first version the adapted values were kept in vectors (`let f_lower = ...`), and a fast-corner run read a 6.3 % bump in the band 0 tuning slope that no other band showed.

## Cause

A vector made with `let` belongs to the plot that is current at that moment. After the next `tran`, a new plot is current, the new vector is not found, and the name falls back to the one defined before the first analysis. Every point therefore ran with the starting bounds, and band 0 at the fast corner (up to 1.85 GHz) got about 20 steps a cycle instead of 50. Assigning a vector in a later plot is not an error, so nothing was reported. Only reading one that exists in no visible plot (`0.8 * f_next`) stops the run.

## Fix

The frequency bounds are kept in control variables (`set f_lower = "$&freq"`), which are global, and the retry uses a stop time computed from them. With at least 50 steps a cycle the band 0 bump disappeared (linearity 4.2 % at the fast corner). The retry path is taken only when fewer than 13 rising edges were seen.
