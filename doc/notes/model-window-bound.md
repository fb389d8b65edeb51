# Model bench: window bound read high from a long pulse

## What failed

The first window measurement drove one input high for twice the nominal bound and took the time from that edge to late rising. At tt it read 5.44 ns for the default code, against 4.98 ns from the window bench's bisection. The deck also took 226 s, because the divider shared the netlist and was solved at every time step of every window run.

## Cause

late rises after the ramp crosses its threshold and after the comparator and latch have switched, so a long pulse measures the bound plus that delay. The bound that matters to the lock detector is the shortest one-sided pulse that sets late.

## Fix

The long pulse now gives only an upper bound. Six bisection steps on the pulse width follow, each sampling late 6 ns after the pulse ends, down from a bracket 1.5 ns below that bound. The default code reads 4.94 ns at tt. The divider delay moved to its own deck, and the window deck takes 34 s at tt.
