# Monitor testbench traps

## Repeated time stamps

The first bench runs failed in the wave reader with "time is not increasing". ngspice takes steps of well under a picosecond around each output edge, and wrdata prints 9 significant digits by default, so two steps near 130 us printed the same time. The bench now sets `numdgt=15` before it writes its waves, and the command benches get the same setting from their .spiceinit.

## Trap ringing on the vctrl current

With trap integration the current of the vctrl sense source rang at about 1 nA for several microseconds after each fast move, and its mean over a hold read 9 pA, close to the 10 pA limit. The bench uses Gear integration, which does not ring, and the leakage is read as the mean over a 1 us hold that starts about 3 us after vctrl last moved.
