# Ring oscillator: header headroom and the ring's p-channel devices

The ring runs from a virtual supply (vring) fed by a p-channel mirror (xph). With pfet_01v8_lvt at L = 0.35 um in the ring, the ring needed 1.45 to 1.6 V on vring to carry 1.5 to 2 mA at 1.1 to 1.4 GHz. At the slow corner (1.71 V) that left 0.1 to 0.25 V across the header, the header left saturation near vtune = 1.2 V, and the band span fell to 8 to 14 % with a tuning curve that flattened at the top. A longer header (L = 1 um) made it worse, because its saturation voltage rose.

## Cause

A current-fed ring sets vring from its own drive strength, and the lvt p-channel device at 0.35 um was the weak side. pfet_01v8 at 0.3 um was weaker still (band 0 at the slow corner dropped from 1.07 GHz to 0.80 GHz).

## Fix

The ring's p-channel devices are pfet_01v8 at the minimum length of 0.15 um; the n-channel devices stay nfet_01v8_lvt at 0.3 um. With the same currents the slow-corner band 0 rose by about 23 %, and the ring current could be cut to about 1.1 mA at 800 MHz (typical). The span is 18 to 19 % at tt, ss and ff. The p-channel devices at minimum length add flicker noise, which should be checked when the oscillator's phase noise is estimated.
