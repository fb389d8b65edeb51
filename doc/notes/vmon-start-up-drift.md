# Monitor: current into vctrl after enable

## What failed

The first monitor read 110 pA into vctrl at ss, -40 C and 1.71 V, against 10 pA, in the hold that begins 3 us after en rises. Every other corner read below 0.1 pA.

## Cause

With vctrl at 0.5 V, the vctrl device of the high comparator is off, so the diode load on its drain carries no current. While en is low that drain is held at vdd, and after en rises it falls only through the off device's subthreshold current, about 0.1 V/us at the slow cold corner. The gate-drain capacitance of the input device turns that slope into about 100 pA for some 10 us. The model has no gate leakage, so this displacement current was the whole reading.

## Fix

Each diode load and its mirror output get an equal keep-alive current of about a quarter of a bias unit (xlka1, xlka2, xhka1, xhka2). The diode then sits at its operating point within a few hundred nanoseconds of enable, whatever vctrl is. The bench also waits 10 us after enable before its first hold, so that the leakage figure is taken with the block settled.
