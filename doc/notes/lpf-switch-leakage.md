# Loop filter: off leakage of the force switches

## What failed
With single-finger transmission gates (drain area W x 0.29) the DC current into vctrl with force = 0 was +70 pA at ss and 125 C, against a target of a few pA.

## Cause
The idle ladder floats at about half supply through two 500 kOhm keep-alive resistors, so every off switch has at least 0.5 V of negative gate drive and channel leakage is negligible (under 6 pA at tt and ff). What remains at 125 C is junction leakage of the switch diffusions on vctrl and on the C1 node: the pfet drains leak from the well and the nfet drains into the substrate. In this kit the nfet part grows with the gate width, while the pfet part with a shared middle drain hardly depends on it.

## Fix
Every switch now has two fingers with the drain shared between them, which halves its diffusion on the filter side. The leakage is 39 pA at ss (125 C) and at the fast, hot, low-supply crossing, and 5 to 6 pA at tt and ff. Trying to cancel the n and p junction currents by sizing was dropped, because it would rely on the two junction models tracking. At the lowest pump current (6.5 uA) 39 pA costs 0.12 ps of static phase error, far inside the 5 ps leakage share. It is still above the few pA that was aimed for.
