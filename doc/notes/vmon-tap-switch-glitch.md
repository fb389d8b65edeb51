# Monitor: double edge on vlow at the slow cold corner

## What failed

After the keep-alive currents were added, vlow rose, fell and rose again within 70 ns as vctrl fell through the low threshold at ss, -40 C and 1.71 V, so the bench counted two rises and two falls and failed.

## Cause

The hysteresis comes from switching the comparator's reference between two ladder taps 10 mV apart. The tap switches are small transmission gates driven from the output inverters, and while their gates moved, their channel charge pulled the reference node down by 8 mV. That was most of the 10 mV step, and it pointed the wrong way. The second stage (w=1 l=1) also needed the first stage to move far from balance before it switched, so its output crawled through the inverter threshold and the tap change came while the comparator was still near its trip point.

## Fix

A 100 fF MIM capacitor holds each reference node (xclref, xchref), which brings the dip under 1 mV, and the second-stage device now has the mirror's W/L (w=0.5 l=4), so it switches close to the first stage's balance. The ladder settles the reference through about 400 kOhm in about 40 ns, well inside the microsecond that the slowly moving vctrl allows.
