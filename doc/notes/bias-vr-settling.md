# Bias: settling of the V/R reference

## What failed
The first V/R loop had a 2.9 pF compensation capacitor on the mirror gate vg and a 5 uA OTA tail. It settled in 1.73 us at ss (icp_ref within 2 %), too close to the 2 us limit.

## Cause
When en rises, vg starts at vdd (the disable clamp) and must fall by about 1.2 V to reach its operating point. The OTA slews it at tail current over the total vg capacitance, and the large capacitor had been chosen for phase margin without checking slew.

## Fix
The loop gain was measured by breaking the OTA input with an ac voltage source in series (scratch deck, every corner). The capacitor was cut to 1.8 pF, the tail raised to 10 uA and the input pair lengthened (lvt W=2 L=8) so that gm per current stays low. With the larger V/R mirror devices (see the matching note) the phase margin is 67, 72 and 61 deg at tt, ss and ff, and the bias bench settles in 0.94, 1.22 and 0.68 us.
