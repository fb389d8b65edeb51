# Monitor: slow high comparator at 1.71 V and -40 C

## What failed

At ff, -40 C and 1.71 V the high comparator tripped only after vctrl had passed its upper tap by more than 19 mV, after the end of the bench's slow ramp, so the post script refused the edge. At tt and ss at the same supply and temperature its offset was already 3 to 6 mV against well under 1 mV elsewhere.

## Cause

The mirror loads were pfet_01v8 devices of w=1 l=8, whose threshold near 1 V at -40 C left the diode node at 0.38 V. The input pair's tail sat at 0.36 V, so the pair ran with 20 mV across it, in triode, with almost no gain.

## Fix

The loads and the second-stage device are pfet_01v8_lvt of the same sizes. The diode node now sits near 0.9 V at that point, and the offset is under 0.8 mV at every corner and crossing point.
