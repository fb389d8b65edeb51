# Ring oscillator: no headroom in the fixed-current reference

The fixed share of the ring current comes from a reference loop in which xm2 follows xm1's gate-source voltage onto xrr, so that the current is vgs / R. In the first version the loop sat at its rail: d1 at 1.797 V, g1 at 0.57 V and pr at 0.58 V at tt, 1.8 V, and the ring ran on the tuning current alone.

## Cause

xm2's drain (pr) hangs from a diode-connected pfet_01v8 of 8 / 1 um, which needed 1.22 V of source-gate voltage at 14 uA. That left xm2 with 10 mV across it, so the follower could not carry the current that xrr asked for. xm1's own feed (xpbm) had the same problem at 1.71 V, because d1 sits two gate-source voltages above ground.

## Fix

The reference diodes and the copy of ib_vco are pfet_01v8_lvt, 16 um wide, and xm2 is a 32 / 0.5 um lvt device, so d1 sits near 1.2 V and pr near 1.1 V at 1.71 V. The loop now holds g1 within 0.4 % from 1.71 to 1.89 V (scratch DC sweep at tt).
